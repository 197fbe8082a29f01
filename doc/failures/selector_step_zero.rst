Selector: long step after pointer 0
===================================

In the first window chain, stage i sampled window i-1, so each stage got its
data only one eighth of a period minus a clock-to-output before its clock,
while stage 0 sampled tc half a period early. Stages 1 to 7 therefore showed a
setup push-out that stage 0 did not, and the step from pointer 0 to pointer 1
came out long (75.6 ps against 72.7 ps at the slow corner, 73.4 ps at typical).

A ninth flip-flop clocked on phase 7 was tried in front of stage 0. Its clock
follower put a third base on ph3_p and ph3_n, and the bench then moved the
feedback edges of pointers 3 and 7 by 2.2 ps. In the ring the same load would
shift phase 3 itself, so it was removed.

Stage i now samples window i-2 (stages 0 and 1 sample tc). Window i-2 is still
high at the edge of phase i, so the result is the same window, and every stage
gets a quarter period minus a clock-to-output of setup. The push-out is then
the same for every stage, and the worst step error at the slow corner fell from
2.9 ps to 0.5 ps with no extra load on any phase. Windows 6 and 7, which feed
no stage, drive a buffer each so that every window sees the same load.
