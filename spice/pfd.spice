.subckt pfd avdd vss ib ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n
xbias vss ib pfd_bias
xref avdd vss ib ref_p ref_n rst up_p up_n pfd_flop
xfb avdd vss ib fb_p fb_n rst dn_p dn_n pfd_flop

* up_n and dn_n load the reset gate alike, so up and dn keep the same edges
* hold high or run low keeps rst asserted, which leaves each flop one dc state
xreset avdd vss ib up_n dn_n rst hold run pfd_reset
.ends
