v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {tb_noise: tank noise and gate-bias FM at mid tuning and the steepest point} -160 -360 0 0 0.5 0.5 {}
T {Written with the core's sizes. Figures are measured by python3 -m chainsizer measure from the files the control block writes.} -160 -320 0 0 0.3 0.3 {}
C {vco_core.sym} 400 0 0 0 {name=xdut
}
C {lab_pin.sym} 480 40 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 0 0 1 {name=l2 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 20 0 1 {name=l3 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 320 20 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 60 0 1 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} 0 0 0 0 {name=VSUPPLY
value=\{vdd+dvdd\}
}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 100 0 0 0 {name=VTUNE
value=\{vhold+tune*(vdd+follow*dvdd)\}
}
C {lab_pin.sym} 100 -30 0 0 {name=l9 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 100 30 0 0 {name=l10 sig_type=std_logic lab=0}
C {isource.sym} 200 0 0 0 {name=IBIAS
value=52.017u
}
C {lab_pin.sym} 200 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {capa.sym} 700 0 0 0 {name=CLP
value=15f
m=1
}
C {lab_pin.sym} 700 -30 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {capa.sym} 800 0 0 0 {name=CLN
value=15f
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {isource.sym} 0 200 0 0 {name=IKICK
value="dc 0 ac 1 pulse(0 20u 0.1n 10p 10p 100p 1)"
}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="
.param tune=0.5 vhold=0 dvdd=0 follow=0
BS1 s1 0 v = v(xdut.g1p) + v(xdut.g1n)
BS2 s2 0 v = v(xdut.g2p) + v(xdut.g2n)
BS3 s3 0 v = v(xdut.g3p) + v(xdut.g3n)
BS12 s12 0 v = v(xdut.g1p) + v(xdut.g1n) + v(xdut.g2p) + v(xdut.g2n)
BS13 s13 0 v = v(xdut.g1p) + v(xdut.g1n) + v(xdut.g3p) + v(xdut.g3n)
BS23 s23 0 v = v(xdut.g2p) + v(xdut.g2n) + v(xdut.g3p) + v(xdut.g3n)
IINJ1P 0 xdut.g1p dc 0
IINJ1N 0 xdut.g1n dc 0
IINJ1T xdut.vg1 0 dc 0
IINJ2P 0 xdut.g2p dc 0
IINJ2N 0 xdut.g2n dc 0
IINJ2T xdut.vg2 0 dc 0
IINJ3P 0 xdut.g3p dc 0
IINJ3N 0 xdut.g3n dc 0
IINJ3T xdut.vg3 0 dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set fprev = 0
set bestslope = -1
set bestk = 1
foreach k 0 1 2 3 4 5 6 7 8
alterparam vhold = 0
alterparam dvdd = 0
alterparam follow = 0
let grid = $k / 8
alterparam tune = $&grid
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
wrdata noise_grid_\{$k\}.txt outp outn vtune vdd
let vdiff = outp - outn
meas tran tfirst when vdiff=0 rise=1 from=15n > /dev/null
meas tran tlast when vdiff=0 rise=50 from=15n > /dev/null
let fgrid = 49 / (tlast - tfirst)
if $k > 0
let slope = abs(fgrid - $fprev)
if slope > $bestslope
set bestslope = \\"$&slope\\"
set bestk = $k
end
end
set fprev = \\"$&fgrid\\"
end
let steep = ($bestk - 0.5) / 8
set steep_tune = \\"$&steep\\"
echo \\"steep_tune = $steep_tune\\" > noise_steep.txt
alterparam vhold = 0
alterparam dvdd = 0
alterparam follow = 0
alterparam tune = 0.5
reset
op
let tune_fraction = v(vtune) / v(vdd)
let supply = v(vdd)
echo \\"tune = $&tune_fraction\\" > noise_mid_point.txt
echo \\"vdd = $&supply\\" >> noise_mid_point.txt
ac lin 401 6g 14g
let z = -(v(outp) - v(outn))
let zr = real(z)
let zi = imag(z)
wrdata noise_mid_ac_on.txt zr zi
alter ibias dc = 0
ac lin 401 6g 14g
let z = -(v(outp) - v(outn))
let zr = real(z)
let zi = imag(z)
wrdata noise_mid_ac_off.txt zr zi
alter ibias dc = 5.2017e-05
noise v(outp,outn) ikick lin 401 6g 14g
setplot previous
wrdata noise_mid_tank.txt inoise_spectrum onoise_spectrum
noise v(s1) ikick dec 10 100k 10meg
setplot previous
wrdata noise_mid_fm_s1.txt onoise_spectrum
noise v(s2) ikick dec 10 100k 10meg
setplot previous
wrdata noise_mid_fm_s2.txt onoise_spectrum
noise v(s3) ikick dec 10 100k 10meg
setplot previous
wrdata noise_mid_fm_s3.txt onoise_spectrum
noise v(s12) ikick dec 10 100k 10meg
setplot previous
wrdata noise_mid_fm_s12.txt onoise_spectrum
noise v(s13) ikick dec 10 100k 10meg
setplot previous
wrdata noise_mid_fm_s13.txt onoise_spectrum
noise v(s23) ikick dec 10 100k 10meg
setplot previous
wrdata noise_mid_fm_s23.txt onoise_spectrum
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_mid_base.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
reset
alter iinj1p dc = 1e-06
alter iinj1n dc = 1e-06
alter iinj1t dc = 2e-06
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_mid_inject_1.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
reset
alter iinj2p dc = 1e-06
alter iinj2n dc = 1e-06
alter iinj2t dc = 2e-06
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_mid_inject_2.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
reset
alter iinj3p dc = 1e-06
alter iinj3n dc = 1e-06
alter iinj3t dc = 2e-06
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_mid_inject_3.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
alterparam vhold = 0
alterparam dvdd = 0
alterparam follow = 0
alterparam tune = $steep_tune
reset
op
let tune_fraction = v(vtune) / v(vdd)
let supply = v(vdd)
echo \\"tune = $&tune_fraction\\" > noise_steep_point.txt
echo \\"vdd = $&supply\\" >> noise_steep_point.txt
ac lin 401 6g 14g
let z = -(v(outp) - v(outn))
let zr = real(z)
let zi = imag(z)
wrdata noise_steep_ac_on.txt zr zi
alter ibias dc = 0
ac lin 401 6g 14g
let z = -(v(outp) - v(outn))
let zr = real(z)
let zi = imag(z)
wrdata noise_steep_ac_off.txt zr zi
alter ibias dc = 5.2017e-05
noise v(outp,outn) ikick lin 401 6g 14g
setplot previous
wrdata noise_steep_tank.txt inoise_spectrum onoise_spectrum
noise v(s1) ikick dec 10 100k 10meg
setplot previous
wrdata noise_steep_fm_s1.txt onoise_spectrum
noise v(s2) ikick dec 10 100k 10meg
setplot previous
wrdata noise_steep_fm_s2.txt onoise_spectrum
noise v(s3) ikick dec 10 100k 10meg
setplot previous
wrdata noise_steep_fm_s3.txt onoise_spectrum
noise v(s12) ikick dec 10 100k 10meg
setplot previous
wrdata noise_steep_fm_s12.txt onoise_spectrum
noise v(s13) ikick dec 10 100k 10meg
setplot previous
wrdata noise_steep_fm_s13.txt onoise_spectrum
noise v(s23) ikick dec 10 100k 10meg
setplot previous
wrdata noise_steep_fm_s23.txt onoise_spectrum
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_steep_base.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
reset
alter iinj1p dc = 1e-06
alter iinj1n dc = 1e-06
alter iinj1t dc = 2e-06
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_steep_inject_1.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
reset
alter iinj2p dc = 1e-06
alter iinj2n dc = 1e-06
alter iinj2t dc = 2e-06
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_steep_inject_2.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
reset
alter iinj3p dc = 1e-06
alter iinj3n dc = 1e-06
alter iinj3t dc = 2e-06
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let g2p = v(xdut.g2p)
let g2n = v(xdut.g2n)
let g3p = v(xdut.g3p)
let g3n = v(xdut.g3n)
wrdata noise_steep_inject_3.txt outp outn vtune vdd supply_a g1p g1n g2p g2n g3p g3n
.endc
"}
