Bias: vcm slow to come up
=========================

The first vcm buffer had a 10 uA pair tail and 5 pF from the follower base
(drive) to vss. The base had to slew from about 0.8 V to 2 V at 2 V/us, so vcm
reached 1.2 V only 0.55 us after avdd had settled in bias_start at the typical
corner, against the 0.3 us that the cold start allows for the bias.

The tail is now 20 uA and the capacitor is 1.2 pF from drive to avdd. Drive
therefore follows a supply ramp and slews at about 17 V/us afterwards, and vcm
settles within 0.1 us of the supply or of en at every corner. The 100 uA load
steps of bias_vcm still settle within 1 mV in 43 ns at the slow corner.
