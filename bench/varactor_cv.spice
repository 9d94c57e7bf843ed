* varactor_cv.spice : varactor half capacitance against VTUNE, two connections
* ============================================================================
* Gate capacitance at 1 GHz, swept over VTUNE from 0 to 1.2 V at tt, 27 C:
*   vco_varactor cell at its netlisted size: gate VG at 0.6 V, source and
*                      drain on VTUNE, well on VDD
*   direct tie:        sg13_lv_pmos w 40 um, l 0.3 um, ng 20, gate on VTUNE,
*                      source, drain and well together at 0.6 V
* The cell's value at both ends is measured a second way, as the charge
* taken by a 10 mV step of VG, and written to varactor_charge.txt.

.lib cornerMOSlv.lib mos_tt
.include ../netlist/vco_varactor.spice
.temp 27

* ---------------------------------------------------------------------------
* Amended connection
* ---------------------------------------------------------------------------
vdd    vdd    0      1.2
vtune  vtune  0      0
vgate  vg     0      dc 0.6 ac 1 pwl(0 0.6 1n 0.6 11n 0.61)
xcell  vg vtune vdd 0 vco_varactor

* ---------------------------------------------------------------------------
* Direct tie
* ---------------------------------------------------------------------------
vtie   tie    0      dc 0.6
vtuned vtd    0      dc 0 ac 1
xtie   tie vtd tie tie sg13_lv_pmos w=40u l=0.3u ng=20

.control
set num_threads=1
echo "vtune_v  cell_fF  direct_fF" > varactor_cv.txt
let step = 0
while step le 24
  let vt = step * 0.05
  alter vtune dc = vt
  alter vtuned dc = vt
  ac lin 1 1e9 1e9
  let ccell = -imag(i(vgate)) / (2 * pi * 1e9) * 1e15
  let cdirect = -imag(i(vtuned)) / (2 * pi * 1e9) * 1e15
  echo "$&vt $&ccell $&cdirect" >> varactor_cv.txt
  let step = step + 1
end

* charge check
echo "vtune_v  ac_fF  charge_fF" > varactor_charge.txt
foreach vt 0 1.2
  alter vtune dc = $vt
  ac lin 1 1e9 1e9
  let cac = -imag(i(vgate)) / (2 * pi * 1e9) * 1e15
  set acvalue = "$&cac"
  tran 20p 12n
  meas tran qstep integ i(vgate) from=0.5n to=11.5n
  let ccharge = -qstep / 0.01 * 1e15
  echo "$vt $acvalue $&ccharge" >> varactor_charge.txt
end
quit
.endc
.end
