.subckt pump_filter avdd vss ib vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n
xpump avdd vss ib vcm up_p up_n dn_p dn_n fast vctl_p vctl_n pbias charge_pump

* the cmfb sets the gate of the common-mode sources in the filter, which feed c1 all the time;
* through the pump it would act only while UP and DN are on, about 6% of each reference cycle
xcmfb avdd vss ib vcm vctl_p vctl_n cmg cmn cmfb
xfilter avdd vss vcm fast hold vctl_p vctl_n cmn cmg loop_filter
.ends
