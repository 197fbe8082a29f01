.subckt bias avdd vss en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm

* reference
xcore en en_b pgate vbg vcas vcg avdd vss bandgap
xmaster pgate vcg vbg avdd bias_mirror
xcascode pgate vcg vcas avdd bias_mirror

* outputs
xring pgate vcg ib_ring avdd bias_mirror
xsel pgate vcg ib_sel avdd bias_mirror
xdiv pgate vcg ib_div avdd bias_mirror
xacc pgate vcg ib_acc avdd bias_mirror
xpfd pgate vcg ib_pfd avdd bias_mirror
xpump pgate vcg ib_pump avdd bias_mirror
xout pgate vcg ib_out avdd bias_mirror
xdiv16 pgate vcg ib_div16 avdd bias_mirror
xc2c pgate vcg ib_c2c avdd bias_mirror
xref pgate vcg ib_ref avdd bias_mirror
xshift pgate vcg ib_shift avdd bias_mirror

* common-mode reference
xbuffer pgate vcg ib_vcm avdd bias_mirror
xvcm en en_b ib_vcm vbg vcas vcm avdd vss vcm_buffer

.ends
