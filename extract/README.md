# vco_core extraction

## 1. Design

The sign-off's own extraction of vco_core cannot be simulated, because Magic
sees the inductor3 spiral as metal that shorts OUTP, OUTN and VDD. The
project therefore extracts the core itself. `pex.py` reads the GDS with
KLayout, takes the spiral's drawn w, s, d and nr_r from its PCell data (or
from the PCell's own text label when the data is gone), and writes a sibling
top cell without the spiral. Magic flattens that cell with the kit's set-up,
keeping only the top cell's labels, and extracts resistance and capacitance
of everything in it (`magic_rc.tcl`). The driver then merges fingers, reduces
the resistor networks, and appends the spiral as

    XL1 OUTP VDD OUTN VSS inductor3 w=... s=... d=... nr_r=...

so the spiral's own capacitance is counted once, inside its model.

## 2. Use

The commands are listed in the following table.

| Command | Result |
|---|---|
| `python3 extract/pex.py build/gds/vco_core.gds --out build/pex/vco_core.spice` | flat `.subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS`, work files in build/pex/work/ |
| `python3 extract/tank.py build/pex/vco_core.spice` | tank figures as `name = number` lines, runs in build/pex/tank/ |

Both exit non-zero with a message on any failure. The driver stops when the
top cell vco_core, its single inductor3 instance, a port or probe label
(VDD VSS OUTP OUTN VTUNE IBIAS TAIL G1P to G3N VG1 to VG3) or a feed label is
missing. OUTP, VDD and OUTN must each be labelled within 10 um of the
spiral's LA, LC and LB pin, and only that label of the three nets is kept,
so Magic roots each feed net's resistor network at the spiral.

## 3. Netlist

Magic's resistance extraction counts each coupling capacitance twice on the
nets it splits: once as the coupling capacitor and once more spread over the
net's pieces as capacitance to substrate, and where it replaces a net's root
it drops the root's true capacitance to substrate and its coupling
capacitors. On the core this put 24.7 fF too much on OUTP. The driver reads
Magic's .ext and .res.ext files, takes the spread copy back out, puts the
true capacitance to substrate in its place in the same proportion (which
follows the net's area), and restores the lost coupling capacitors on the
replaced root's largest piece. Each poly resistor's body, a node of its own
in Magic's netlist, has its capacitors hung half on each end.

MOS fingers of one model, length and finger width with the same gate, bulk
and source-drain nets become one instance with w, l and ng. The sub-nodes
that the fingers sit on are shorted terminal by terminal, so each terminal
sees the fingers' own branches in parallel, and the drop along a rail or
strap between fingers is neglected. Drain and source areas are left to the
model, which derives them from ng. Poly resistor segments are joined into
one rppd, whose length is the sum of theirs, with b=0. cap_cmim keeps its
top plate first.

The network is reduced with the limits in the following table.

| Step | Limit | Effect |
|---|---|---|
| Short on OUTP and OUTN | under 0.001 ohm | sub-ohm pieces of the tank routing stay |
| Short on other nets | under 1 ohm | on the core, 0.1 % of amplitude against 0.001 ohm everywhere |
| Eliminate inner nodes | time constant under 16 fs, at most 4 resistors | error about omega tau, 1e-3 at 10 GHz |
| Floating conductors | at most 12 neighbours | replaced exactly by series capacitance |
| Negative capacitance | moved to the net's root | fails if still negative there |
| Poly resistor segments | meeting on an unlabelled net of their own | joined, head resistance at the junction lost |

## 4. Tank figures

`tank.py` prints the figures below for OUTP and OUTN (prefix outp_ and
outn_). The device capacitance at each piece is the imaginary part of the
device admittance there, from an AC run of the whole core at tt, tune 0.5,
with the spiral replaced by a DC feed and a differential current drive at
the feeds.

| Figure | Definition |
|---|---|
| capacitance_ff | every parasitic capacitor on a piece of the net, counted once |
| coupling_ff | the part of it to the other tank net |
| node_ff | whole node in the differential mode, devices included, spiral and load not |
| series_ohm | loss-equivalent series resistance at 10 GHz (below) |
| series_check_ohm | the same network solved by ngspice |
| series_circuit_ohm | whole core, tank resistors as extracted against shorted |
| series_spread_ohm | as series_ohm, with the root's parasitic capacitance moved onto the devices |

The loss-equivalent resistance is r = (G1 - G0) / B0^2, where G1 is the
conductance at the feed of the net's resistor network with its parasitic and
device capacitances hung on its pieces, and G0 + jB0 is the admittance with
the resistors shorted. A resistance r in series with the node's whole
capacitance gives the same loss at 10 GHz. Capacitors to the other tank net
count twice, and other nets are AC ground.

## 5. Limits

Magic places every coupling capacitance of a net on the node at the net's
label. For a tank net that is the feed, where no resistance lies in series,
so series_ohm reads low against a layout where the coupling sits at the far
end of the bus. series_spread_ohm gives the other end of that range. The
benches simulate the extracted netlist, so series_ohm is the loss they see.

The kit's rppd model holds its body's capacitance to substrate (9.96 fF for a
103.77 um segment in an AC run, where Magic finds 10.2 fF), so the netlist
counts it twice. It is kept because the sign-off refuses an extraction with
under half of Magic's capacitance, and without it the core holds 565 fF of
about 1,500 fF. It sits on the bias string, behind 16 pF of bypass, and on
the gate resistors.

Magic's resistance extraction stopped with a segmentation fault on a cell
whose nets reached no MOS device, so every test structure ends on a device.
The spiral's coupling to the routing under and beside it is not extracted.
