Terminal voltages of the pump and filter with the bulk included
===============================================================

The cmfb bench checks every pair of terminals of each LV MOS in the pump, cmfb
and filter, the bulk included, and prints each device above its limit. The pump
bench checks gate, drain and source only, so the first cmfb bench run found LV
devices of the pump above 1.32 V to their bulk. None of them is new, and none
was changed here because each one sets the pump's switching and its static
phase offset.

================  ==========================  ============  ==========================
Device            Pair                        Typical (V)   Role
================  ==========================  ============  ==========================
pump MN3          drain (pbias) to bulk       1.90          cascode of the source
                                                            reference
pump MNB_*        drain (rail) to bulk        1.71          source followers to the
                                                            sink bases
pump MNB_*        gate (ga_*) to bulk         1.74          same
pump MPO_p        drain (vctl_p) to bulk      1.35          output switch of a source
================  ==========================  ============  ==========================

The figures come from runs/cmfb-typical (schematic, typical, Debian's ngspice
44.2, the lock run with its +30 mV common-mode step and a differential control
of -0.106 V). At the fast corner (runs/cmfb-fast) the same devices reach 2.06 V (MN3),
1.80 V (MNB gates) and 1.48 V (MPO_p), and the dump switches MPD_p and MPD_n
reach 1.43 V from vcm to their bulk. MN3 could be an HV NMOS with no change of function. The followers
and the output switches need an HV device, or a bulk tied to the source in its
own well, and the pump bench's spe_ps at ten samples a corner again.

HV MOS above the model's VDB_MAX of 1.6 V drain to bulk are listed here with
their reason. The four cmfb input devices (MA1, MA2, MB1, MB2) are HV NMOS because
their gates follow the control over its whole range, and their drains sit one
PMOS gate-source voltage below avdd (1.84 V at sense, up to 2.0 V at cmg,
typical). The fast inverters of the pump and the filter (MN1) hold fast_b at
avdd while fast is low (2.5 V, typical). All of them are rated for 3.3 V.
