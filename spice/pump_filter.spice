.subckt pump_filter avdd vss ib vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n
xpump avdd vss ib vcm up_p up_n dn_p dn_n fast vctl_p vctl_n pbias charge_pump

* the cmfb trims the source reference, so it adds no current of its own to vctl
xcmfb avdd vss ib vcm vctl_p vctl_n pbias cmfb
xfilter avdd vss vcm fast hold vctl_p vctl_n loop_filter
.ends
