v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {tb_startup: start-up from a small kick at one tuning point} -160 -360 0 0 0.5 0.5 {}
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
C {isource.sym} 0 200 0 0 {name=IKICK
value="pulse(0 20u 0.1n 10p 10p 100p 1)"
}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="
.param tune=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 30n
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
let supply_a = -i(vsupply)
let vs_pair_ds_p = v(outp) - v(xdut.tail)
let vs_pair_ds_n = v(outn) - v(xdut.tail)
let vs_pair_gd = v(outp) - v(outn)
let vs_tail_ds = v(xdut.tail)
let vs_tail_gs = v(ibias)
let vs_var1p_gs = v(xdut.g1p) - v(vtune)
let vs_var1p_gw = v(xdut.g1p) - v(vdd)
let vs_var1n_gs = v(xdut.g1n) - v(vtune)
let vs_var1n_gw = v(xdut.g1n) - v(vdd)
let vs_var2p_gs = v(xdut.g2p) - v(vtune)
let vs_var2p_gw = v(xdut.g2p) - v(vdd)
let vs_var2n_gs = v(xdut.g2n) - v(vtune)
let vs_var2n_gw = v(xdut.g2n) - v(vdd)
let vs_var3p_gs = v(xdut.g3p) - v(vtune)
let vs_var3p_gw = v(xdut.g3p) - v(vdd)
let vs_var3n_gs = v(xdut.g3n) - v(vtune)
let vs_var3n_gw = v(xdut.g3n) - v(vdd)
wrdata startup.txt outp outn vdd supply_a vs_pair_ds_p vs_pair_ds_n vs_pair_gd vs_tail_ds vs_tail_gs vs_var1p_gs vs_var1p_gw vs_var1n_gs vs_var1n_gw vs_var2p_gs vs_var2p_gw vs_var2n_gs vs_var2n_gw vs_var3p_gs vs_var3p_gw vs_var3n_gs vs_var3n_gw
.endc
"}
