v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {tb_pushing: supply pushing, VDD stepped by 50 mV} -160 -360 0 0 0.5 0.5 {}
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
value="pulse(0 20u 0.1n 10p 10p 100p 1)"
}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="
.param tune=0.5 vhold=0 dvdd=0 follow=0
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
wrdata pushing_grid_\{$k\}.txt outp outn vtune vdd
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
echo \\"steep_tune = $steep_tune\\" > pushing_steep.txt
alterparam vhold = 0.6
alterparam tune = 0
alterparam follow = 0
alterparam dvdd = 0.05
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
wrdata pushing_mid_plus.txt outp outn vtune vdd
alterparam vhold = 0.6
alterparam tune = 0
alterparam follow = 0
alterparam dvdd = -0.05
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
wrdata pushing_mid_minus.txt outp outn vtune vdd
alterparam vhold = 0
alterparam tune = $steep_tune
alterparam follow = 0
alterparam dvdd = 0.05
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
wrdata pushing_steep_plus.txt outp outn vtune vdd
alterparam vhold = 0
alterparam tune = $steep_tune
alterparam follow = 0
alterparam dvdd = -0.05
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
wrdata pushing_steep_minus.txt outp outn vtune vdd
alterparam vhold = 0
alterparam tune = 0.5
alterparam follow = 1
alterparam dvdd = 0.05
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
wrdata pushing_follow_plus.txt outp outn vtune vdd
alterparam vhold = 0
alterparam tune = 0.5
alterparam follow = 1
alterparam dvdd = -0.05
reset
tran 2p 25n
let outp = v(outp)
let outn = v(outn)
let vtune = v(vtune)
let vdd = v(vdd)
wrdata pushing_follow_minus.txt outp outn vtune vdd
.endc
"}
