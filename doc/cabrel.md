# cabrel

cabrel is loaded into Magic with `package require cabrel`, with cabrel/ on `auto_path` and Magic started in batch on the kit's sky130A.magicrc. It paints Magic's abstract layers (mvndiff, mvpdiff, poly, mvndiffc, mvpsubdiff, xpolyres, xpolycontact, locali, viali, metal1, via1, metal2) and leaves the implants and the thick-oxide marker to Magic's sky130A technology. It uses none of the kit's device generators.

Every coordinate is an integer number of nanometres on the kit's 5 nm grid. Each spacing and width that the procs use comes from one table in cabrel/rules.tcl, named after its rule in the SkyWater SKY130 periphery design rules, with the thick-oxide values where a rule has two.

## Parts

| Part | Call | Ports |
|---|---|---|
| ABBA pair | `cabrel::pair -name N -type nmos\|pmos -w W -l L -units U` | DA DB GA GB S B |
| wide-swing cascode mirror | `cabrel::mirror -name N -type nmos\|pmos -w W -l L -ratio R` | IN OUT VC S B |
| guard ring on its own | `cabrel::guard -name N -type ptap\|nwell -width X -height Y` | B |
| resistor ladder | `cabrel::ladder -name N -segments S -w W -l L` | TOP BOT T1 … T(S−1) SH B |
| resistor divider | `cabrel::divider -name N -above A -below B -w W -l L` | TOP OUT BOT B |

`cabrel::build folder kit part options` checks the kit, draws the part and writes `N.mag` and `N.spice` into the folder. Lengths are in µm. The build deletes any earlier `N.mag` and `N.spice` first, so a part that is refused leaves no layout behind.

The device procs below the parts are used by every part:

| Proc | What it paints |
|---|---|
| `finger_row` | a row of gates across one diffusion strip, shared source and drain regions, a contact and li strip on each region except those left bare |
| `gate_contact` | poly carried from a gate to a poly contact, with li, mcon and a met1 pad stacked on it |
| `sd_strap` | mcon down a source or drain contact and a met1 strap to a bus below the row |
| `via1` | a via1 with its met1 and met2 pads |
| `tap_strip` | tap diffusion with a row of contacts, li and met1 over its length |
| `guard_ring` | four tap strips around a box, and for an n-well ring one n-well over all of it |
| `res_segment` | one res_xhigh_po body between two contact heads, li, mcon and met1 on each head |
| `res_column` | segments stacked in a column, met1 joins between rows and lanes past them |

## Finger row

Gates run vertically across a horizontal diffusion strip of height W. Along the row, an end region is 285 nm wide (licon.5c + licon.1 + licon.11) and a region between two gates is 280 nm (2 × licon.11 + licon.1). Contacts sit 40 nm inside the diffusion (licon.5a), and li runs 80 nm past them (li.5). The poly end cap below the row is 130 nm (poly.8). A poly contact sits 235 nm above the diffusion (licon.9), inside the gate poly, since every gate is at least 500 nm long. Its met1 pad is 230 nm across the gate and 290 nm along it, so that a 260 nm strap can pass up between two pads of gates 500 nm long.

A region may be left bare, without contact, for two devices in series that share their middle node. A bare region is 210 nm wide (poly.2).

## Guard ring

The ring is 290 nm of tap, contacted down its middle and covered by li and met1 of the same width. Its inner edge stands off the enclosed box by the widest spacing that anything drawn in the box needs from the tap:

| Ring | Tap | Spacing to the box | Binding rule |
|---|---|---|---|
| ptap | mvpsubdiff | 370 nm | diff/tap.15b, MV n-diffusion to MV p-tap |
| nwell | mvnsubdiff in one n-well | 270 nm | diff/tap.3, MV diffusion to MV tap |

The n-well of an nwell ring reaches 330 nm past the ring (diff/tap.19) and covers the enclosed box, so pmos devices inside sit in the ring's own well and the ring is their body tie. The contacts of each side stop 410 nm short of the outer corner, so the cuts of two sides keep their spacing where the sides meet.

## ABBA pair

The pair is one row of 2U + 2 gates of W × L: a dummy, the units in ABBA order, and a dummy. U must be even, because in one row the positions of A and of B can only add up to the same sum when each side has an even number of units.

When U is a multiple of four, the ABBA order runs over pairs of gates that share a drain, and the regions alternate between the common source S and a drain:

    S  D  S  A  DA  A  S  B  DB  B  S  B  DB  B  S  A  DA  A  S  D  S

Both drains then cover U/2 inner regions each, and the row ends in sources. Both dummies have their gate on B and both diffusions on S. The converter's preamp needs this, because the StrongARM latch kicks both preamp outputs by about 1 V when it starts to evaluate, and any capacitance that one output carries and the other does not turns that kick into offset. The earlier single-gate order gave the converter's slice a systematic offset of -8.3 mV in the offset bench at tt, 27 °C, and the paired order gives 0.1 mV, within the bisection step.

For other even U the units are single gates in the order A B B A A B B A and so on, and the regions alternate between drains and the common source:

    DA  D  DA  A  S  B  DB  B  S  A  DA  A  S  B  DB  B  S  A  DA  D  DA

Here each A unit faces the opposite way to its neighbouring A unit, and likewise for B. The row ends in DA, so DA carries the two end regions and both dummies, with their gate on B and both diffusions on DA. Such a pair suits a bias or a static load but not a preamp in front of a clocked latch.

In both orders the dummies carry no current and lvs drops them as shorted devices. Each region is strapped in met1 to one of three met2 buses below the row (S, DA, DB), and each gate to one of two met2 buses above it (GA, GB). The dummy gates run out in met1 to the guard ring, which is a p-tap ring for nmos and an n-well ring for pmos. All ports are labelled on metal in the top cell.

## Wide-swing cascode mirror

The mirror is one row of series stacks. Each unit is four gates of W × L around one drain region:

    S  M  x  C  D  C  x  M  S

M is a mirror device with its gate on IN, C a cascode with its gate on VC, and x a bare region that joins the two. Units share their source regions, so the row reads S, unit, S, unit, S and so on, with a dummy at each end whose gate and both diffusions are on S. The reference units have their drain on IN and the output units on OUT. IN is both the reference drain and the mirror gate, as in the low-voltage cascode. VC comes from outside and sets the mirror devices' drain-source voltage a little above their saturation voltage, so the output stays saturated to within about two saturation voltages of S.

For a ratio of 1:N the reference sits in the middle of the row. For even N it is one unit with N/2 outputs on each side. For odd N it is two units with N outputs on each side, because a single reference unit would leave N/2 outputs on each side. The outputs and the reference then share a centroid along the row, and the copy is 1:N in both cases.

| N | Row |
|---|---|
| 1 | O R R O |
| 2 | O R O |
| 3 | O O O R R O O O |
| 4 | O O R O O |

- Two met2 buses run above the row, IN next to it and VC above. Every mirror gate goes up in met1 to IN, every cascode gate to VC, and every reference drain straps up to IN between the pads of its two cascodes.
- Two met2 buses run below the row, S and then OUT. Source regions and output drains strap down to them.
- Each dummy's pad is joined in met1 to the straps of the source regions on both sides of it.
- The row sits in a p-tap ring for nmos and an n-well ring for pmos, as the pair does. The ring is port B and the body of every device. S is a port of its own, so the bench ties it to B.

| Port | Layer | Where |
|---|---|---|
| IN | met2 | IN bus, above the first source region |
| OUT | met2 | OUT bus, below the first mirror gate |
| VC | met2 | VC bus, above the first source region |
| S | met2 | S bus, below the first mirror gate |
| B | met1 | bottom side of the ring |

The netlist names each unit's two middle nodes apart, because they are two stacks in parallel. lvs compares the stacks as drawn.

## Resistor segment

A segment is one res_xhigh_po body of W × L lying along x, with an xpolycontact head at each end. W must be one of the kit's widths with a subcircuit of its own (0.35, 0.69, 1.41, 2.85 and 5.73 µm), and the netlist names that subcircuit, for example sky130_fd_pr__res_xhigh_po_2p85, with terminals r0 r1 sub and the parameter l.

- Each head is 2.16 µm long, the extension Magic's sky130A rules ask of the contact. Magic writes it as one 2.0 × 0.19 µm contact slot per 0.71 µm of width, along the body.
- li covers each head, mcon fills it 60 nm inside its edge and met1 covers it.
- L is the length that the model and the netlist take. When Magic writes GDS it grows the resistor marker 80 nm into each head, and it extracts l as that marker's length (l + 0.16 µm over the xpolyres it holds). cabrel therefore paints xpolyres L − 0.16 µm long, and the extracted l equals the netlist's l. With xpolyres painted L long, lvs failed on every swept cell with L under 16 µm (5.86 µm in the layout against 5.7 µm in the schematic), where the 0.16 µm exceeds lvs's 1 % tolerance.
- Segments stand 480 nm apart (poly.9), because the kit's KLayout deck applies that rule between two resistors and not only the 210 nm of Magic's rule.
- The p-tap ring stands at least 480 nm from the resistors (poly.9), 110 nm more than its usual spacing.

The kit's model gives a segment at zero bias two heads of 188.2 / (weff + 1.41) Ω and a body of rs · leff / weff, with leff = L − 0.0592 µm, weff = W − 0.056 µm, a further 0.0672 × (0.69 − W) µm off weff below 0.69 µm, and rs = 2000 Ω per square at the nominal corner. `cabrel::res_ohms` and `cabrel::res_length_for` do this arithmetic, and `cabrel::res_sheet` reads rs from the kit's parameter file.

| Segment | weff | Heads | Body | Total |
|---|---|---|---|---|
| ladder, 2.85 × 5.7 µm | 2.794 µm | 2 × 188.2 / 4.204 = 89.53 Ω | 2000 × 5.6408 / 2.794 = 4037.80 Ω | 4127.33 Ω |
| divider unit, 2.85 × 139.635 µm | 2.794 µm | 89.53 Ω | 2000 × 139.5758 / 2.794 = 99911.10 Ω | 100000.63 Ω |

## Ladder

The ladder is a column of S + 2 segments of W × L, one segment a row. From the bottom up it holds a dummy, segments R1 to RS and a dummy. R1 runs from BOT on the left to T1 on the right, R2 back from T1 to T2 on the left, and so on, so the junctions alternate right and left and TOP ends up on the left for even S and on the right for odd S. Neighbouring heads of one net are joined in met1 across the gap between the rows.

- Each dummy has met1 over its whole length, which shorts its two heads, and is joined to the head of the ladder end next to it (BOT below, TOP above).
- Tap Tk sits in the gap at its junction, where a via1 takes it up to a met2 track that runs to the right edge of the cell over the ring.
- A met2 shield track runs one track pitch (0.6 µm) above and one below every tap track, from a met2 spine at the left of the column to the right edge. Shields of neighbouring taps closer than a track width and a spacing are drawn as one. The spine and all shields are the net SH.
- A p-tap ring around everything ties the resistors' substrate and is port B.
- Rows are W + 0.48 µm apart, and at least 1.2 µm, two track pitches, so that a tap track and a shield fit into each row.

| Port | Layer | Where |
|---|---|---|
| TOP | met1 | outer rim of the top segment's TOP head |
| BOT | met1 | outer rim of R1's left head |
| T1 … T(S−1) | met2 | tap track, at the right edge |
| SH | met2 | spine |
| B | met1 | bottom side of the ring |

`cabrel::ladder_ports S` returns the port list in this order without drawing, for use from tclsh. Magic warns that each dummy is missing a terminal, because its two heads form one node, and extracts it as a resistor with both ends on that node.

## Divider

The divider holds A + B equal units of W × L in one column, A in series from TOP to OUT and B from OUT to BOT. The B units sit in the middle, ⌊A/2⌋ A units below them and the rest above, with a dummy at each end. The 4:1 divider reads D A A B A A D from the bottom, 2:3 reads D A B B B A D and 1:1 reads D B A D.

- The string starts at the top unit and runs down the A units above the B block, jumps on a met1 lane outside the column to the bottom A unit, runs up the lower A units to OUT and on up the B block to BOT.
- With a single A unit there is no lower group, and the B block runs down from OUT to BOT.
- Each dummy is strapped along its length and joined to the left head of the unit next to it, so it sits on that unit's net.
- The ring is a p-tap ring, port B, as in the ladder. Units are straight and 0.48 µm apart.

| Port | Layer | Where |
|---|---|---|
| TOP | met1 | outer rim of the top unit's left head |
| OUT | met1 | outer rim of the first head on OUT |
| BOT | met1 | outer rim of the last B unit's free head |
| B | met1 | bottom side of the ring |

### Unit length of the converter's divider

The converter's divider is 4:1 with units of 100 kΩ, 2.85 µm wide ("cabrel and the flash5 supply-sense converter", section Divider). At the nominal sheet resistance of 2000 Ω per square, weff is 2.794 µm and the two heads take 2 × 188.2 / 4.204 = 89.53 Ω, which leaves 99910.47 Ω for the body. That is leff = 99910.47 × 2.794 / 2000 = 139.5749 µm and L = 139.6341 µm, 139.635 µm on the grid. At that L the model gives 100000.63 Ω. The divider cell is divider_a4_b1_w2p85_l139p635, 145.685 × 24.37 µm.

## Parameter limits

| Parameter | Smallest | Largest | Source |
|---|---|---|---|
| pair W | 0.42 µm | 100 µm | the kit's minimum for g5v0d10v5, and the widest unit cabrel draws |
| pair L | 0.5 µm | 20 µm | the kit's minimum, and the longest bin of its g5v0d10v5 models, which ends at 20.2 µm |
| pair units per side | 2 | 64, even | one-row common centroid |
| mirror W and L | as for the pair | | |
| mirror ratio N | 1 | 16 | 2N + 2 units at most in one row |
| ring box side | 0.29 µm | 1000 µm | diff/tap.14, the narrowest MV diffusion a box can hold |
| ladder and divider W | 0.35, 0.69, 1.41, 2.85 or 5.73 µm | | the kit's width-named res_xhigh_po subcircuits |
| ladder and divider L | 0.51 µm | 200 µm | the 0.35 µm width rule of P+ poly on the painted body, which also keeps the two heads' slots 0.51 µm apart (licon.2c), and the longest straight body cabrel draws |
| ladder segments | 2 | 64 | |
| divider units above and below OUT | 1 each | 16 each | |
| kit | sky130A | | the only technology cabrel draws for |

Every length must lie on the 5 nm grid. A parameter that is missing, not a number, off the grid or out of range stops the build with a message that names it.

## Sweep

cabrel/sweep.tcl lists the swept instances once. The Makefile builds them all, the tests read them, and cabrel/write_config.tcl writes them into signoff/cabrel.toml as [[cell]] entries.

| Part | Values |
|---|---|
| pair, both types | unit W 0.42, 2 and 7.5 µm at L = 1 µm and 4 units, L 0.5, 1 and 2.5 µm at W = 2 µm, units 2, 4 and 8 at 2 / 1 µm, the smallest (0.42 / 0.5 µm, 2 units) and the comparator size (7.5 / 2.5 µm, 4 units, 75 µm² a side) |
| mirror, both types | ratios 1, 2, 4 and 8 at 2 / 1 µm, unit W 0.42 and 8 µm and unit L 0.5 and 4 µm at 1:2, the smallest units at the largest ratio (0.42 / 0.5 µm, 1:16) and the preamp tail size (8 / 4 µm, 1:4) |
| guard, both types | boxes of 0.29 × 0.29, 4 × 2 and 30 × 12 µm |
| ladder | 4, 8 and 32 segments of 2.85 × 5.7 µm, 32 of 1.41 × 2.82 µm (the size that the design review's finding R11 replaced), 8 of 5.73 × 11.4 µm, the smallest (2 of 0.35 × 0.51 µm) and the longest (64 of 0.69 × 1.38 µm) |
| divider | the converter's 4:1 at 2.85 × 139.635 µm, 1:1 at 0.35 × 0.51 µm and at 0.69 × 4 µm, 2:3 at 1.41 × 10 µm, 3:2 at 5.73 × 20 µm |

## Offset of the pair

The kit gives each g5v0d10v5 device a threshold shift of AVT / √(W·L·m) with AVT = 8.2 mV·µm for nmos and 12 mV·µm for pmos (sw_mm_vth0 in its model parameters, switched on by MC_MM_SWITCH). A side of U units has U·W·L of gate, and the two sides add in quadrature, so Pelgrom's law gives

    sigma = √2 · AVT / √(U·W·L)

| Pair | Gate a side | Pelgrom sigma |
|---|---|---|
| abba_p_w7p5_l2p5_u4 | 4 × 7.5 × 2.5 = 75 µm² | 1.414 × 12 / 8.660 = 1.960 mV |
| abba_n_w0p42_l0p5_u2 | 2 × 0.42 × 0.5 = 0.42 µm² | 1.414 × 8.2 / 0.6481 = 17.89 mV |

The bench diode-connects both halves and feeds each 1 µA. The kit's mismatch shifts only the threshold, so the gate voltages differ by the threshold mismatch and nothing else. A sigma from 40 samples lies between 0.72 and 1.30 of the true one with 99 % odds (chi-square with 39 degrees of freedom), and each row holds the measured sigma to that band around the Pelgrom figure. A pair with twice or half the gate area it should have falls outside the band.

Figures from `signoff run signoff/cabrel.toml`, on the extracted layout, 40 samples at each corner:

| Pair | Corner | Mean | Sigma | Band |
|---|---|---|---|---|
| abba_p_w7p5_l2p5_u4 | tt | −0.38 mV | 2.32 mV | 1.41 to 2.55 mV |
| | ss | −0.39 mV | 2.33 mV | |
| | ff | −0.38 mV | 2.32 mV | |
| abba_n_w0p42_l0p5_u2 | tt | 1.16 mV | 14.29 mV | 12.88 to 23.26 mV |
| | ss | 1.10 mV | 14.19 mV | |
| | ff | 1.23 mV | 14.44 mV | |

The corners share their seeds, so the three sigmas of a pair are close. As a second simulation we ran `signoff sim signoff/cabrel.toml BENCH --samples 300 --schematic` at tt. The pmos pair gave 2.06 mV and the nmos pair 18.68 mV, 5.1 % and 4.4 % above Pelgrom, where the standard error of a 300-sample sigma is 4.1 %. The 40-sample figures lie 18 % above and 20 % below the law, within two standard errors of a 40-sample sigma (11 %). Without mismatch (`--samples 0`) the extracted pairs give under 3 µV at all three corners.

## Mirror, ladder and divider rows

signoff/cabrel.toml holds rows of their own for the mirror at the preamp tail size, the converter's ladder and the converter's divider. Each runs on the extracted layout at tt, ss and ff.

### Copy error of the mirror

The benches feed 1.5 µA into the reference, which is one unit at 1:4, and set VC with a diode-connected device of 0.42 / 4 µm on a second 1.5 µA. The copy error is the output current against four times the reference, in percent, at every 0.1 V of the output swing.

| Row | Cell | Output swing |
|---|---|---|
| mirror_copy_p | mirror_p_w8_l4_n4 | 1.0 V to VDD − 0.6 V |
| mirror_copy_n | mirror_n_w8_l4_n4 | 0.6 V to VDD − 1.0 V |

The pmos swing is the preamp's common-source node from the lowest tap up to the 0.6 V left for the tail at the top of the input range ("cabrel and the flash5 supply-sense converter", section Comparator slice). The limit is ±1 %. A mirror that stays saturated over the swing copies to a few tenths of a percent, and one whose mirror device or cascode leaves saturation loses several percent within 0.1 V, so the limit tells the two apart. In the sizing sweeps, run with ngspice on the schematic outside signoff, 2 / 2 µm units gave 4 % at 1.0 V at ff, because the output current rose at large source-drain voltage while the mirror's middle node stood still, and with the same units a bias device of 0.42 / 8 µm, which leaves the cascode less headroom, gave 2.7 % at the top of the swing at ss. The 8 / 4 µm unit keeps both well inside the limit.

### Ladder

The bench holds TOP at 1.1 V and BOT at 0.3 V, ties SH and B to ground and reads all 31 taps at DC. The DNL of step k is its voltage against the mean step, less one.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| ladder_dnl | DNL of each of the 32 steps, no mismatch | ±0.1 LSB | the ladder's share of the DNL budget, the limit of the converter's tap_dnl row |
| ladder_dnl_samples | the same, in every one of 40 samples | ±0.1 LSB | |
| tap8_sigma, tap12_sigma | sigma of the error of taps 8 and 12 over 40 samples | 0.72 to 1.30 of the hand figure | see below |

The kit gives a segment body a relative mismatch of 4.64 %·µm / √(W·L) and each head 6.3 %·µm^½ / √W. For a 2.85 × 5.7 µm segment that is 1.151 % on 4037.8 Ω and 3.73 % on each 44.8 Ω head, 1.128 % in all. Tap k of N equal segments across a span then has

    sigma(k) = span · sigma_segment · √(k · (N − k) / N) / N

which gives 0.691 mV at tap 8 and 0.772 mV at tap 12 for N = 32 and a span of 0.8 V, and 0.011 LSB for the DNL of one step. The transitions budget ("cabrel and the flash5 supply-sense converter", section Transitions) gives the ladder 12 mV at VIN of the ±60 mV trip window, three sigma, which is 0.8 mV at the tap. Both hand figures meet that share, and write_config.tcl refuses to write the rows if one does not. A 40-sample sigma has a standard error of 11 %, which cannot resolve the 3.5 % between 0.772 and 0.8 mV, so the rows hold the sampled sigma to the 99 % band of the hand figure instead. A ladder of half or twice the segment area falls outside it, and so does a run whose samples carry no mismatch.

### Divider

The bench drives TOP with VIN and ties BOT and B to ground. The error is five times VDIV minus VIN.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| divider_trip_error | error at VIN of 2.5 V and 3.0 V, no mismatch | ±5 mV | a quarter of the 19 mV that the random terms (41 mV in quadrature) leave of the ±60 mV trip window |
| divider_range_error | error at VIN of 1.5 V and 5.5 V, in LSB of 125 mV | ±0.1 LSB | a fifth of the INL limit at the ends of the input range |
| divider_sigma | sigma of the ratio error at 3.0 V over 40 samples | 0.72 to 1.30 of the hand figure | see below |

A unit of 2.85 × 139.635 µm has a relative sigma of 0.232 %. With A units above OUT and B below, the ratio B / (A + B) moves by (1 − ratio) · sigma_unit · √(1/A + 1/B), 0.208 % for the 4:1. At the 3.0 V trip that is 6.2 mV at VIN and 18.7 mV at three sigma, within the 19 mV that the same budget gives the divider. As for the ladder, write_config.tcl checks the hand figure against the share, and the row holds the sampled sigma to the band of the hand figure.

### Figures

From `signoff run signoff/cabrel.toml`, on the extracted layout:

| Row | tt | ss | ff |
|---|---|---|---|
| mirror_copy_p, worst | −0.12 % | −0.56 % | −0.013 % |
| mirror_copy_n, worst | −0.007 % | −0.045 % | +0.016 % |
| ladder_dnl, largest magnitude | 0.0002 LSB | 0.0002 LSB | 0.0002 LSB |
| ladder_dnl_samples, least and greatest | −0.033 to +0.038 LSB | −0.033 to +0.039 LSB | −0.033 to +0.038 LSB |
| tap8_sigma | 0.662 mV | 0.666 mV | 0.662 mV |
| tap12_sigma | 0.870 mV | 0.873 mV | 0.870 mV |
| divider_trip_error, 2.5 V and 3.0 V | 1.59 and 2.30 mV | 1.59 and 2.30 mV | 1.59 and 2.30 mV |
| divider_range_error, 1.5 V and 5.5 V | 0.005 and 0.062 LSB | 0.005 and 0.062 LSB | 0.005 and 0.062 LSB |
| divider_sigma | 0.215 % | 0.215 % | 0.215 % |

The worst copy error of the pmos mirror lies at the top of its swing at ss, 125 °C and 3.0 V. The 40-sample sigma of tap 12, 0.87 mV, lies 13 % above the hand figure and above the 0.8 mV share. As a second simulation we ran `signoff sim signoff/cabrel.toml BENCH --samples 300 --corner tt` on the extracted layout. It gave 0.694 mV at tap 8, 0.738 mV at tap 12, 0.011 LSB for the DNL of a step and 0.205 % for the divider, within 5 % of the hand figures, where a 300-sample sigma has a standard error of 4.1 %. Tap 12 at 0.738 mV is 11.1 mV at VIN at three sigma and the divider 18.5 mV, both inside their shares.

### DC hand check

tests/extracted.test builds the converter's ladder and divider, extracts them with `signoff extract` and solves them at DC with ngspice at 27 °C, and compares four figures with hand arithmetic from the kit's model.

| Figure | Hand | Extracted |
|---|---|---|
| tap 12 | 0.6 V | 0.600039 V |
| ladder current | 0.8 V / (32 × 4127.3 Ω) = 6.057 µA | 6.0595 µA |
| VDIV at VIN = 3.0 V | 0.6 V | 0.600459 V |
| divider current at 3.0 V | 3.0 V / (5 × 100000 Ω) = 6.000 µA | 6.0046 µA |

The test holds the voltages to 0.5 mV and 0.2 % and the currents to 0.2 %. The remaining differences come from the model's substrate term, which lowers the resistance of a unit as its terminal rises above the substrate.

## Leaf cells

The latch, the inverter and the NAND2 of the comparator slice, the majority gate and the XOR2 of the encoder, the NOR2 of its flags and the flip-flop of the output registers are drawn by hand with the device procs, one file each under cells/, against the netlists of the same names in cells/. So is a NAND3, which only the one-hot encoder used. Every device is an nfet_g5v0d10v5 or a pfet_g5v0d10v5. `make cells` draws them into build/cells/ with cells/make_cells.tcl, and signoff/cabrel.toml lists each with its own layout, schematic and ports, which write_config.tcl reads from the netlist.

| Cell | Ports | Drawn size | signoff area |
|---|---|---|---|
| latch | INP INN OUTP OUTN CLKB VDD VSS | 25.11 × 30.085 µm | 773.57 µm² |
| inverter | A Y VDD VSS | 2.03 × 5.75 µm | 17.53 µm² |
| nand2 | A B Y VDD VSS | 3.11 × 6.75 µm | 28.03 µm² |
| nand3 | A B C Y VDD VSS | 4.19 × 6.75 µm | 35.62 µm² |
| nor2 | A B Y VDD VSS | 3.11 × 7.75 µm | 32.02 µm² |
| majority | A B C Y VDD VSS | 8.02 × 7.53 µm | 69.47 µm² |
| xor2 | A B Y VDD VSS | 8.61 × 7.53 µm | 74.07 µm² |
| gray_slice | see below | 16.63 × 7.53 µm | 136.67 µm² |
| dff | D CK SN RN Q VDD VSS | 19.02 × 7.53 µm | 155.32 µm² |

The drawn size is the cell's bounding box in Magic. The area is signoff's figure, which also counts the implants and the thick-oxide marker that Magic grows around the diffusion when it writes GDS.

The leaf procs in cabrel/leaf.tcl add to the device procs:

| Proc | What it does |
|---|---|
| `cmos_stack` | an nmos row and a pmos row on the same gates, joined in poly across the gap and contacted just above the nmos row |
| `crossed_buses` | two met2 buses that exchange tracks at a given x |
| `mirrored_order` | the unit order of a pair in one row that maps onto itself, A and B exchanged, when mirrored |
| `finger_width` | the width of each of N equal fingers, refused off the grid or under the kit's smallest width |
| `sd_strap_up` | a source or drain strap that runs up instead of down |
| `edge_strap` | a tap strip whose contacts stop short of its ends, as in a guard ring |
| `row_width` | the length of a finger row without bare regions |
| `stack_ties` | the VSS and VDD tap strips and the n-well around an nmos row under a pmos row |
| `leaf_cells`, `subckt_ports` | the leaf cells' names, and the ports of a subcircuit, in order, from its netlist |
| `leaf_tiles` | the tiles placed from leaf cells, drawn after them |
| `leaf_parts` | the leaf cells and tiles whose netlists instantiate leaf cells, each with the cells it instantiates |
| `gate_inputs`, `gate_bridge`, `rail_labels` | a logic gate's input pins on its gate pads, the met1 bridge of its output above them, and its VDD and VSS labels |
| `gate_blocks`, `block_levels`, `block_tracks` | a row of blocks, each an nmos row under a pmos row on shared gates with straps to met2 tracks, the tracks' heights, and the tracks themselves |
| `block_cell` | a gate drawn from blocks with equal nmos widths, its inputs at the left edge and its output at the right |

### Inverter and NAND2

Both gates are one nmos row with a pmos row 1.2 µm above it on the same gates, from `cmos_stack`.

- The inverter's output is one met1 strap from the nmos drain up to the pmos drain.
- In the NAND2 the node between the two nmos keeps its contact and li, so that both rows have the same gate positions. Y joins the nmos drain at the left end of the row to the pmos drain between the gates on a met1 bridge above the gate pads.
- A gate pad that carries only a port runs 0.4 µm along its gate, because the pad alone is under met1.6's smallest area.

| Port | Layer | Where |
|---|---|---|
| A, B | met1 | gate pads in the gap |
| Y | met1 | output strap in the gap (inverter), bridge (NAND2) |
| VDD | met1 | n-tap strip at the top |
| VSS | met1 | p-tap strip at the bottom |

Each gate's proc returns its pins, a point on each port's met1 where a via1 lands, and the outer edges of its strips and well from `stack_ties`.

### NAND3 and NOR2

Both follow the NAND2, all devices at L = 0.8 µm.

- The NAND3 has three 2 / 0.8 µm nmos in series under three 2 / 0.8 µm pmos in parallel. Both nodes between the nmos keep their contacts and li. Y joins the nmos drain at the left end of the row to both pmos drains on one met1 bridge above the three gate pads.
- The NOR2 has two 1 / 0.8 µm nmos in parallel under two 4 / 0.8 µm pmos in series. The node between the pmos keeps its contact and li. Y joins the nmos drain between the gates to the pmos drain at the right end of the row on a met1 bridge above the gate pads.
- The ports lie as in the NAND2, with C on the third gate pad of the NAND3.

### Majority, XOR2 and the gray slice

Both gates are drawn by `block_cell` from blocks as the flip-flop is, every device 2 / 0.8 µm. Four met2 tracks run between the rows and three over the pmos row. The inputs are met2 ports at the left edge and the output at the right edge.

- The majority is a mirror gate on the gates A B C A B, with its output YB on track 2, and an inverter that drives Y on track 4. The node under C comes back from the row's far end on track 1 in the nmos row and on track 3 in the pmos row. A, B and C run on tracks 5 to 7.
- The XOR2 is an inverter on A, driving AB on track 1, an inverter on B, driving BB on track 4, and an AOI22 on the gates A B BB AB. The node p between the pmos pairs runs on track 3 and Y on track 2. A and B run on tracks 5 and 6.

gray_slice places the two gates as subcell instances side by side, xmajority and xxor, on the same level, so their wells and p-tap strips merge at the joint. The n-tap strips stop short of each gate's side, and met1 over both strips carries VSS and VDD across the tile and to both of its sides. Each port label sits on a square of met2 in the tile over the gate's own track.

| Port | Layer | Where |
|---|---|---|
| TL, T, TH | met2 | left edge, tracks 5 to 7 |
| C | met2 | joint, on the majority's side, track 4 |
| XA, XB | met2 | joint, on the XOR2's side, tracks 5 and 6 |
| X | met2 | right edge, track 2 |
| VDD, VSS | met1 | tie strips at the top and bottom |

The schematic of the tile's [[cell]] entry is cells/gray_slice.spice with the netlists of the two gates, from `leaf_parts`. lvs matches it against Magic's flattened extraction, 24 devices and 9 ports.

### Flip-flop

The flip-flop takes D on the falling edge of CK. It is a master-slave pair of transmission-gate latches, each closed by two NAND2 gates, with an inverter for CKB and one for Q. SN low forces Q high and RN low forces Q low without a clock, which is how the output registers go to the safe state. SN and RN each reach one NAND2 of each latch.

- Q is driven from cf, the output of the slave's feedback NAND2, and not from c, the slave's input node. SN and RN set cf through one gate whatever the clock does. Taken from c, Q dipped by 9 % to 11 % of VDD at each falling edge while SN held it high, because c followed the master's old value for a gate delay after the edge. The row dff_stray now reads under 0.2 %.
- The cell is drawn flat by `gate_blocks` in one row of six blocks, each an nmos row under a pmos row on shared gates, with met2 tracks between and above the rows. D, CK, SN and RN are met2 ports at the left edge and Q at the right edge.
- The netlist once named an inner node d, which SPICE takes for the port D. tests/test_netlists.py now checks that no two nets of a cell's subcircuit differ only in case.

### Latch

The latch is drawn about x = 0. Every block of the left half is drawn a second time mirrored onto the right half, where INP, OUTN and left become INN, OUTP and right. From the bottom up:

- a p-tap strip on VSS
- on each side a column of the 8 / 1 µm nmos under the 8 / 1 µm pmos of the cross-coupled pairs on one gate, 2 µm apart, with the gate contacted in the gap
- beside each column, toward the centre, a row of two 1 / 0.8 µm reset nmos with the regions OUTN, VSS and left (OUTP, VSS and right on the right)
- the tail at the centre, two fingers of 1 / 2 µm with VDD between them
- four met2 buses: VDD, the other side's drain, the own side's drain and tail
- the input row
- the INP and INN gate buses and an n-tap strip on VDD

The input row holds 18 gates of 6 / 1 µm: a dummy, eight units of two gates around a drain, and a dummy. The units run A B B A B A A B, with A on INP and drain left, B on INN and drain right. Mirrored, A falls on B, and both sides have their centroid on the centre line. A mirrored order of this kind needs a multiple of four units a side, which 48 µm in fingers of 6 µm gives. Each dummy has its gate and both diffusions on tail, and lvs drops it as shorted. A dummy gate on VDD made lvs count a sixth pfet that the netlist does not hold.

The two drain buses exchange tracks at the centre, so each drain strap on one side reaches the nearer bus and its image on the other side does too. The INP and INN buses and the outputs' two tracks in the gap cross in the same way. At each crossing one net dips into met1 between two via1, and the net that does is INP, left and OUTN. Those crossings are the only place where the halves differ. In the netlist that signoff extracts from the latch, the capacitors on each net add up to 12.19 fF on INP against 12.05 fF on INN, 14.98 fF on left against 14.91 fF on right and 9.12 fF on OUTN against 8.98 fF on OUTP.

- Each column's pmos source sits under the outermost drain of its own side in the input row and rises to join that drain's strap.
- Each reset row's OUTN region joins the column's output strap in met1, and its left region rises to the own side's bus.
- Each tail drain jogs out to the input row's nearest source strap and rises with it to the tail bus.
- CLKB runs on a met2 track across the reset rows. The reset gates strap up to it and the tail gates down to it.
- The inner nets left, right and tail carry labels that are not ports, so that a bench can probe them on the extracted layout.

| Port | Layer | Where |
|---|---|---|
| INP | met2 | INP bus, left half |
| INN | met2 | INN bus, right half |
| OUTP, OUTN | met1 | output straps in the gap |
| CLKB | met2 | CLKB track at the centre |
| VDD | met1 | n-tap strip at the top |
| VSS | met1 | p-tap strip at the bottom |

### Body ties

- The inverter and the NAND2 have a p-tap strip on VSS 0.37 µm below the nmos row (diff/tap.15b) and an n-tap strip on VDD 0.27 µm above the pmos row (diff/tap.3), in an n-well that reaches 0.33 µm past the pmos and the tap (diff/tap.17 and 19). The source straps run straight to the strips.
- In the latch the n-well covers everything from the pmos columns up. It holds an n-tap strip above the gate buses and one down each side, 0.27 µm from the input row, and the VDD bus ends on the side strips in via1. The p-tap strip runs along the bottom, under the nmos.
- The contacts of every strip stop 0.41 µm short of its ends, as a guard ring's do.

### Rows

| Row | Bench | Figure | Limit | Corners |
|---|---|---|---|---|
| latch_decision | benches/latch_decision.sp | decision time, each latch of the bench | 20 ns at most | ss at −40 °C and 125 °C, the slow corner, as the converter's speed budget asks |
| inverter_delay | benches/inverter_delay.sp | 50 % of a 1 ns input edge to 50 % of the output, both output edges | 5 ns at most | tt, ss, ff |
| inverter_levels | benches/inverter_delay.sp | settled input states whose output lies more than 10 % of VDD from the right rail | 0 | tt, ss, ff |
| nand2_delay | benches/nand2_delay.sp | as for the inverter, each input toggling with the other high | 5 ns at most | tt, ss, ff |
| nand2_levels | benches/nand2_delay.sp | as for the inverter, over the four input states | 0 | tt, ss, ff |
| nand3_delay | benches/nand3_delay.sp | as for the inverter, each input toggling with the other two high | 5 ns at most | tt, ss, ff |
| nand3_levels | benches/nand3_delay.sp | as for the inverter, over the eight input states | 0 | tt, ss, ff |
| nor2_delay | benches/nor2_delay.sp | as for the inverter, each input toggling with the other low | 5 ns at most | tt, ss, ff |
| nor2_levels | benches/nor2_delay.sp | as for the inverter, over the four input states | 0 | tt, ss, ff |
| dff_errors | benches/dff_logic.sp | failed checks of capture, Q still on rising edges, setup and hold of 1 ns, and SN and RN forces held across clock edges | 0 | tt, ss, ff |
| dff_clock_q | benches/dff_logic.sp | falling edge of CK to Q, the slower Q edge | 5 ns at most | tt, ss, ff |
| dff_stray | benches/dff_logic.sp | largest excursion of Q from its rail between the edges that may move it | 5 % of VDD at most | tt, ss, ff |
| dff_force | benches/dff_logic.sp | falling edge of SN or RN to Q, CK high and low | 5 ns at most | tt, ss, ff |
| majority_delay | benches/majority_delay.sp | as for the inverter, each input toggling both ways with the other two apart | 5 ns at most | tt, ss, ff |
| majority_levels | benches/majority_delay.sp | as for the inverter, over all eight input states | 0 | tt, ss, ff |
| xor2_delay | benches/xor2_delay.sp | as for the inverter, each input toggling both ways with the other low and high | 5 ns at most | tt, ss, ff |
| xor2_levels | benches/xor2_delay.sp | as for the inverter, over nine settled states | 0 | tt, ss, ff |
| encoder_levels | benches/encoder.sp | outputs of gray_slice and the flag gates in their eight input states more than 10 % of VDD from a rail | 0 | tt, ss, ff |
| encoder_code, encoder_flags, encoder_gates | benches/encoder.sp with benches/post/encoder.py | patterns of every code with every single bubble through 31 rows with a wrong CODE or with flags that differ from the decode of CODE, and gate states that differ from the gate's function | 0 | tt, ss, ff |

The inverter drives one NAND2 input with the other input high, and the NAND2 drives one inverter, as in the slice. The NAND3 and the NOR2 each drive one inverter. The majority and the XOR2 each drive one XOR2 input, as in the encoder's trees.

From `signoff run signoff/cabrel.toml`, on the extracted layout:

| Row | tt | ss | ff |
|---|---|---|---|
| inverter_delay, output rising and falling | 0.352 and 0.246 ns | 0.417 and 0.337 ns | 0.297 and 0.184 ns |
| nand2_delay, A: output falling and rising | 0.180 and 0.367 ns | 0.273 and 0.438 ns | 0.120 and 0.312 ns |
| nand2_delay, B: output rising and falling | 0.441 and 0.165 ns | 0.523 and 0.261 ns | 0.375 and 0.103 ns |
| nand3_delay, A: output falling and rising | 0.251 and 0.393 ns | 0.371 and 0.473 ns | 0.175 and 0.330 ns |
| nand3_delay, B: output falling and rising | 0.250 and 0.464 ns | 0.391 and 0.556 ns | 0.167 and 0.391 ns |
| nand3_delay, C: output falling and rising | 0.241 and 0.512 ns | 0.394 and 0.615 ns | 0.152 and 0.436 ns |
| nor2_delay, A: output rising and falling | 0.328 and 0.378 ns | 0.427 and 0.496 ns | 0.253 and 0.299 ns |
| nor2_delay, B: output falling and rising | 0.270 and 0.324 ns | 0.370 and 0.396 ns | 0.204 and 0.266 ns |
| inverter_levels, nand2_levels, nand3_levels, nor2_levels | 0 | 0 | 0 |

The verdict of that run is OPEN on the guard rings' lvs alone. The flip-flop rows below come from `signoff sim signoff/cabrel.toml dff_logic` on the extracted layout, after Q was moved to cf, and the encoder and gate rows from `signoff sim signoff/cabrel.toml encoder`, `majority_delay` and `xor2_delay` on the extracted layout.

| Row | tt | ss | ff |
|---|---|---|---|
| dff_errors | 0 | 0 | 0 |
| dff_clock_q | 1.432 ns | 2.001 ns | 1.086 ns |
| dff_stray | 0.12 % | 0.17 % | 0.08 % |
| dff_force | 1.070 ns | 1.468 ns | 0.826 ns |
| majority_delay, slowest of six edges | 1.036 ns | 1.433 ns | 0.791 ns |
| xor2_delay, slowest of eight edges | 0.927 ns | 1.327 ns | 0.696 ns |
| majority_levels, xor2_levels | 0 | 0 | 0 |
| encoder_levels, encoder_code, encoder_flags, encoder_gates | 0 | 0 | 0 |

The latch decides in 7.61 and 7.66 ns at ss and −40 °C, and in 9.89 and 9.92 ns at ss and 125 °C. On the schematic, `signoff sim signoff/flash5.toml latch_decision --corner ss --schematic`, run while that configuration listed the bench, gave 4.69 and 6.22 ns. The schematic carries no source and drain areas. The extracted netlist carries them, and its capacitors add up to 21.9 fF on tail, 14.9 fF on left and on right, 12.1 fF on INP and on INN and 9.0 fF on OUTP and on OUTN.

### Unit tests

tests/cells.test checks the leaf procs and reads the extracted latch back:

- `finger_width` at 48 µm in 8 and at the smallest finger, and refused just under it, off the grid, in unequal fingers, with 0 or 65 fingers and with garbled values
- `mirrored_order` at 4, 8 and 64 units a side, mirrored with one centroid, and refused at 2, 6, 68 and a garbled count
- `subckt_ports` on the netlists of the leaf cells and the gray slice, and on cases in tests/cases/leaf_netlists.spice: parameters after the ports, no ports, a garbled port, a continued line, a missing subcircuit and a missing file
- `crossed_buses`, each bus joined end to end and apart from the other, clean in Magic's rules, and joined once a via is painted at the crossing
- the drawn ports of the inverter, the NAND2, the NAND3, the NOR2, the majority, the XOR2 and the gray slice, against their netlists
- every device of the inverter, the NAND2, the NAND3, the NOR2, the latch, the majority, the XOR2 and the flattened gray slice drawn at 0.8 µm or longer, with their device counts
- the gray slice: VSS and VDD are one net each at its left side, its middle and its right side, and the tile is at most 40 µm tall
- the latch: every one of its 28 extracted devices has its mirror image with the nets exchanged, left and right and OUTP and OUTN carry equal diffusion, INP and INN have one centroid on the centre line, and the cell holds the schematic's nets only

The symmetry checks themselves are tested on a pair of devices with either device moved by one grid step, a net left unexchanged, more diffusion on either side and a garbled diffusion figure. The length check is tested at 0.8 µm and 0.795 µm, with the short device first and last, on no devices and on a garbled length.

## Guard-ring check

The guard-ring check reads a ring list and, for every block on it, looks for a closed ring of the listed tap type around the block's box. The list is written by hand beside the layouts it guards and never by the code that draws the rings, so a deleted ring leaves its requirement behind. cabrel/sweep.rings is the list for the swept instances: each nmos pair's devices in a ptap ring, each pmos pair's devices in an nwell ring, and each guard ring on its own around its box `box 0 0 W H`.

### Ring list

The list is plain text with one block a line, `CELL BLOCK TYPE`. `#` starts a comment and blank lines are skipped.

| Field | Form | Meaning |
|---|---|---|
| CELL | cell name | the layout CELL.mag in the folder checked |
| BLOCK | `devices` | the box of the cell's device layers: diffusion other than tap, gates, poly, poly contacts and resistor layers such as xpolyres and xpolycontact, without tap, wells, li or metal |
| | use id | the box of that subcell in CELL |
| | `box X1 Y1 X2 Y2` | that box, in µm on the 5 nm grid |
| TYPE | `ptap` | a ring of p-tap (psubdiff or mvpsubdiff and their contacts) |
| | `nwell` | a ring of n-tap (nsubdiff or mvnsubdiff and their contacts) with n-well under it |

A line that cannot be read, an unknown type, a box off the grid or without area, and a list without entries stop the check with a message that names the file and the line.

### How a block is judged

The check reads each .mag file of the cell's hierarchy itself first and fails on any line it cannot read, because Magic loads a garbled file without a word. It then loads the cell in Magic, notes the box of every use, flattens the cell into a scratch cell, saves that into a scratch folder and reads the rectangles of the tap, well and device layers back, scaled by the file's magscale.

Each block is judged in a window 20 µm wider than its box on every side. Tap inside the box belongs to the block, so only tap outside the box can form its ring, and a ring may reach into the box as long as part of its width stays outside. The edges of the window, the box and every tap rectangle cut the window into cells that are each wholly tap or wholly free. A flood from the window's edge through the free cells then decides closure exactly, on any grid. The flood also steps diagonally, so tap pieces that touch only at a corner do not close a ring, just as Magic's extraction does not join them.

| Result | When |
|---|---|
| `ok` | the flood does not reach the box |
| `guard ring of the wrong type` | a ring of the other type closes around the box with no tap of the listed type between it and the box; for an nwell ring the other type is p-tap, or n-tap without n-well |
| `guard ring missing` | no tap of the listed type lies in the window outside the box |
| `guard ring encloses only part of the block` | a closed ring of the listed type crosses the box, so part of the box lies inside it and part outside |
| `guard ring open` | tap of the listed type lies near the box, but the flood gets through |

A failure reads `fail CELL BLOCK TYPE: guard ring open`, and so on. A cell without a layout, a layout that cannot be read, a use id that the cell does not hold and a `devices` block in a cell without device layers fail in the same form, with the reason.

The check drops every cell it reads from Magic's memory before and after reading it, because Magic would otherwise judge the copy in memory rather than the file. A cell in memory that uses one of them is dropped as well, saved or not.

### Running the check

`make check-rings` builds the cells and runs cabrel/check_rings.tcl in Magic on build/cabrel with cabrel/sweep.rings. `make` runs it ahead of signoff, so CI runs it too. The script takes its inputs from the environment.

| Variable | Value |
|---|---|
| RING_LIST | the ring list |
| RING_LAYOUTS | the folder of .mag files |
| RING_SCRATCH | a folder for the flattened copy |
| RING_SWEEP | `1` to fail every swept instance that the list does not name |

It prints one line a block, then `rings: N ok, N failed, T s`, and exits 1 if any block fails, if the list cannot be read or if a variable is missing. The Makefile keeps Magic's own output in build/rings/check.log. On the 24 swept instances the check itself takes 0.2 to 0.4 s. On a 292 × 292 µm layout of 363 placed pairs, drawn once to time the check, whose flattened copy holds 264 000 rectangles, loading and reading took 1.4 s and each block 0.13 to 0.44 s.

## Checks

- `signoff run signoff/cabrel.toml` runs drc (Magic's full rules and the kit's KLayout deck), lvs against the netlist that cabrel wrote and extraction on every swept instance, and the rows of the pair, the mirror, the ladder and the divider.
- lvs refuses a cell whose schematic holds no device, so the guard rings on their own stay open in signoff/pending under a 'tool:' row. In their place, tests/guard.test extracts each swept ring and checks that it is the one net B, with no device, as cabrel's netlist says. The same rings pass lvs inside every pair, where they tie the body.
- `make test` checks the geometry on the drawn and extracted layout: the ring's spacing on all four sides, a walk around its centre line at every grid step, the ABBA order, the common centroid and the dummies as read back from extraction, the netlist against the extracted devices, and each refused parameter.
- For the mirror, `make test` reads back the gates in row order, the reference and output cascodes' common centroid and their 1:N count, the dummies on S, two middle nodes a unit, the netlist against the extracted devices and each refused parameter, and counts Magic's rule errors on every swept mirror.
- `make check-rings` runs the guard-ring check on every swept instance, and tests/rings.test runs it on drawn cases: a ring deleted, cut by one contact and by one grid step, of the wrong type, without its well, across its block, at the edge of its box and of the 20 µm window, two blocks with unequal margins in both orders of the list, and missing or garbled layouts and lists.
- `make test` reads each swept ladder and divider back from extraction: every segment, unit and dummy with its model, l and terminals in column order, the dummies at both ends and on their nets, the divider's B units in the middle, each tap on its own port and its own met2 track to the right edge, SH as the first met2 above and below every tap track near its via, in its middle and at the edge, the netlist against the extracted devices, and Magic's rule count.
- `signoff run signoff/cabrel.toml` runs drc, lvs and extraction on the latch, the inverter and the NAND2 against their committed netlists, and their rows on the extracted layout. tests/cells.test holds the latch's symmetry and the leaf procs.
- The fault pair_aabb_order draws the units as AABB. Extraction and lvs still match, and the centroid tests catch it.

## Open points

- ngspice applies no temperature coefficient to the body of the kit's res_xhigh_po, whose value depends on node voltages. The DC deck that tests/extracted.test writes drew 6.06 µA through the ladder at 27 °C and, run once more at 125 °C, 6.08 µA, against about 8 µA at 125 °C in "cabrel and the flash5 supply-sense converter", section Ladder, from a coefficient near −2.5 × 10⁻³ per kelvin. Ratios do not depend on it. The references' load at 125 °C does.
- The kit's substrate term in the res_xhigh_po model acts on the voltage of the terminal r1 alone, so the divider's systematic error depends on which end of each unit the netlist calls r1. The extracted divider reads +1.59 mV at 2.5 V, where "Design review of the flash5 plan" lists −1.3 mV among the figures it found sound.
- The mirror benches take VC from a kit device in the deck, which signoff notes as a device in no layout. The converter's bias cell will supply VC. The mirror rows hold the systematic copy error only, with no mismatch.

- The row has one dummy at each end and one diffusion strip, so the outer A units lie nearer the ends of the diffusion than any B unit. The extracted netlist carries no SA and SB, so no simulation here shows the stress that this leaves.
- GB's gate straps cross the GA bus and GA's do not cross GB, so the two gate nets see slightly different capacitance. The offset bench runs at DC and does not see it.
- After a check in Magic's drc(full) style, Magic extracts no resistor from that cell in the same session. The tests therefore count errors in the default style, and the full rules run only in signoff.
- The ladder's tap tracks and shields cross the resistor bodies in met2. No simulation here covers their capacitance to the taps.
- The 32-segment ladder of 2.85 × 5.7 µm measures 11.4 × 114.28 µm to the ring's outer edge, and signoff gives it 1,371 µm² with the implants around the ring, against the estimate of 1,000 µm² in "cabrel and the flash5 supply-sense converter", section Area, for the ladder.
