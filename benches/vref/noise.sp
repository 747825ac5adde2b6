* vref output noise testbench
* ============================================================================
* noise.sp: noise density of VREF at 10 Hz, no filter capacitor
* ============================================================================

vdd vdd 0 dc {vdd} ac 1
xdut vdd 0 vref vref

* Working state
* ----------------------------------------------------------------------------
* The reference has a second DC solution with no current. The nodeset holds
* the loop's gate nets at the sizing's prediction for tt and 27 C (make sizes,
* vref.report.md). The row runs at 27 C, where Newton holds from it at every
* corner.

.nodeset v(xdut.g7)=0.527 v(xdut.g2)=0.478 v(xdut.vo)=0.040
.nodeset v(xdut.d)=0.603 v(vref)=0.344 v(xdut.vb)=0.250

.control
set num_threads=1
noise v(vref) vdd lin 1 10 10
setplot noise1
let vn = onoise_spectrum * 1e6
echo "vn_10hz_uv = $&vn"

* Curve for the datasheet. The sweep leaves its integrated noise as the
* current plot, so the spectrum is the plot before it.
noise v(vref) vdd dec 10 1 100k
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
