* ideal_switch.spice : eq. 4 swing of an ideally switched pair
* ============================================================================

.param itail = 1.1m

* ---------------------------------------------------------------------------
* Differential tank
* ---------------------------------------------------------------------------
* L 0.5 nH and C 2 pF differential resonate at 5.03 GHz with Q near 40
* against 630 ohm, so the 3rd harmonic stays well under 1 % of the swing.
vdd    vdd    0      1.8
l1     vdd    a      0.25n
l2     vdd    b      0.25n
ctank  a      b      2p
rtank  a      b      630

* ---------------------------------------------------------------------------
* Switched tail
* ---------------------------------------------------------------------------
* The tail is steered by the sign of v(a,b) through a 1 mV wide tanh. This
* keeps the step smooth for the solver and still switches fully at 0.44 V.
btaila a      0      i = itail / 2 * (1 - tanh(v(a, b) / 1e-3))
btailb b      0      i = itail / 2 * (1 + tanh(v(a, b) / 1e-3))

* start-up kick
ikick  a      b      pulse(0 50u 0.1n 10p 10p 0.2n 1)

.control
set num_threads=1
tran 2p 30n 0 2p

* amplitude over the last 6 ns
let vdiff = v(a) - v(b)
meas tran vdiff_max max vdiff from=24n to=30n
meas tran vdiff_min min vdiff from=24n to=30n
let vdiff_pk = (vdiff_max - vdiff_min) / 2
echo "vdiff_pk_v = $&vdiff_pk"
quit
.endc
.end
