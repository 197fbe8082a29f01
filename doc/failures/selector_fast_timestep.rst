Selector: time step failure at the fast corner
==============================================

The setup bench stopped at the fast corner with "timestep too small" in the
vbic model of a clock follower, 21 ns into the run. Both a smaller maximum step
(T/200) and a slightly damped trapezoidal rule (xmu=0.49 instead of 0.5) let
the run finish with the same figures to within 0.1 ps. The selector decks use
xmu=0.49, which keeps the maximum step at T/100 and the run time short.
