Design review: cases that held for the plan
============================================

Cases from the second review of the plan that held when run or reasoned through, each in brief,
with what was run and where the rule now stands.

Case 1: latch setup and hold by clock-to-Q
------------------------------------------

The plan's constraint bench (constraint.sp) passes a setup or hold point when Q settles within 10%
of its rail and the clock-to-Q push-out stays under a limit. For lpflow_inputisolatch_1 that
criterion measures nothing while the latch is transparent: Q follows D before SLEEP_B closes the
latch, so "clock to Q" is negative and moves with D's offset, not with capture; for hold a correct Q
has no edge at all. Nothing in the judging table checks constraints, and signoff leaves them to the
project.

Run: ``ngspice -b tests/cases/isolatch_clock_to_q_probe.sp`` beside the kit's .subckt of the cell
(tt, 25 C, VPWR 1.8 V, 5 fF, 50 ps ramps; SLEEP_B falls at 3 ns). With D rising 1.0 ns and 0.5 ns
before SLEEP_B falls, D to Q was 145.1 ps both times, and SLEEP_B to Q was -855.4 ps and -355.4 ps:
it moved by the 0.5 ns of D's offset while the latch was no slower. The case holds.

Rule for the constraint bench, which is not built yet (signoff/pending, brief:constraint-check):
setup is the latest D edge for which the D to Q push-out, against a D edge well before the close,
stays under the limit and Q still holds the new value after SLEEP_B has fallen; hold is the earliest
D edge after the close for which Q keeps the old value. Each constraint and edge is checked at one
point in a simulation of its own, apart from the bisection that found it.
