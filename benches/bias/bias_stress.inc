* worst terminal voltages of the bias instance xb
* the deck sets window to 1 where the figure counts
* a node that cannot be read leaves w at 1e6, so a broken list fails the limit
.control
* lv mos, largest of |vgs|, |vds|, |vgd|
let lv_worst = 0
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.pgate)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xmaster.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xmaster.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xcascode.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xcascode.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xring.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xring.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xsel.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xsel.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xdiv.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xdiv.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xacc.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xacc.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xpfd.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xpfd.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xpump.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xpump.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xout.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xout.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xdiv16.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xdiv16.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xc2c.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xc2c.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xref.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xref.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xshift.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xshift.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xbuffer.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xbuffer.mid)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(xb.xcore.xa)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xcore.xa) - v(xb.pgate)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.ib_vcm)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xvcm.tail)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(xb.ib_vcm) - v(xb.xvcm.tail)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(vcm)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
let w = 1e6
let w = vecmax(abs(v(vcm) - v(xb.ib_vcm)) * window)
let lv_worst = lv_worst * (lv_worst ge w) + w * (w gt lv_worst)
* hbt collector to emitter
let hbt_worst = 0
let w = 1e6
let w = vecmax(abs(v(xb.xcore.c1) - v(xb.xcore.tail)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xcore.c2) - v(xb.xcore.e2)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xcore.xa) - v(xb.xcore.c1)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(xb.pgate) - v(xb.xcore.c2)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xvcm.c1) - v(xb.xvcm.e1)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xvcm.c2) - v(xb.xvcm.e2)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xvcm.d1) - v(xb.xvcm.c1)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(xb.xvcm.drive) - v(xb.xvcm.c2)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
let w = 1e6
let w = vecmax(abs(v(avdd) - v(vcm)) * window)
let hbt_worst = hbt_worst * (hbt_worst ge w) + w * (w gt hbt_worst)
.endc
