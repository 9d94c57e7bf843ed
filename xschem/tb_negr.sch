v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {tb_negr: small-signal admittance of the core with and without its bias} -160 -360 0 0 0.5 0.5 {}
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
value=\{vdd\}
}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 100 0 0 0 {name=VTUNE
value=\{tune*vdd\}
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
C {vsource.sym} 0 200 0 0 {name=VDRIVEP
value="dc \{vdd\} ac 0.5"
}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 100 200 0 0 {name=VDRIVEN
value="dc \{vdd\} ac 0.5 180"
}
C {lab_pin.sym} 100 170 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 230 0 0 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="
.param tune=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tune_fraction = v(vtune) / v(vdd)
let supply = v(vdd)
echo \\"tune = $&tune_fraction\\" > negr_point.txt
echo \\"vdd = $&supply\\" >> negr_point.txt
ac lin 401 6g 14g
let y = -i(vdrivep) / v(outp)
let g = real(y)
let b = imag(y)
wrdata negr_on.txt g b
alter ibias dc = 0
ac lin 401 6g 14g
let y = -i(vdrivep) / v(outp)
let g = real(y)
let b = imag(y)
wrdata negr_off.txt g b
.endc
"}
