# Converter topology

## Design

`ifsi_x1` and `ifsb_x1` lift a signal from V_int = 1.2 V to V_ext = 3.3 V. `ifsi_x1` gives Y = !A and
`ifsb_x1` gives X = A. Both are built from the BiCMOS converter paper's IFSI and IFSB (section III).
The paper's figures are not in the text that the project holds, so this page rebuilds both circuits
from its words and from its Table II. Each device keeps the paper's name, and M18, which the paper
lacks, takes the next free number. The two NPN transistors of the paper's output stage become a
thick-oxide CMOS pair, M16 and M17.

Every device is `sg13_hv_nmos` or `sg13_hv_pmos` at L = 0.45 µm. The schematics are
`cells/ifsi_x1.spice` and `cells/ifsb_x1.spice`. In `ifsi_x1` the output stage follows node g, and in
`ifsb_x1` it follows node b. `ifsi_x1` also has M18, which holds g low while b is high, and its M6 and
M9 differ from those of `ifsb_x1`, as the device table gives.

| `ifsi_x1` | `ifsb_x1` |
|---|---|
| ![ifsi_x1 schematic](figures/ifsi_x1.png) | ![ifsb_x1 schematic](figures/ifsb_x1.png) |

`python -m idle_swing.views.schematic` draws both figures from the schematics.

## How a signal passes

1. The input stage, M1 and M2, inverts A on V_int into node n1. M2 sits in the VINT island, so its
   body is at its source.
2. When A falls, n1 rises to V_int and M3 pulls node b low against M4. When A rises, M7 pulls node g
   low against M6. Both pull-downs are NMOS devices with V_int on their gates, so no stage loses a
   threshold.
3. M4 and M6 are cross-coupled. Once b falls, M6 pulls g to V_ext, which turns M4 fully off. Once g
   falls, M4 pulls b to V_ext, which turns M6 off. After every edge the two nodes rest at the rails,
   and no current flows.
4. M9 and M10 stand in series with the pull-ups. They weaken M4 and M6 during the fight at each edge.
5. M11 couples n1 onto g.
6. The predriver M14 and M15 inverts g (or b) into node z, and the output pair inverts z. The output
   thus follows g in `ifsi_x1` and b in `ifsb_x1`.
7. In `ifsi_x1`, M18 pulls g low while b is high. When A falls, M6 has to overcome M18 while b
   falls. M9 of `ifsi_x1` is therefore narrower than that of `ifsb_x1` and takes its gate from n1, so
   M4's supply gives way while n1 is at V_int. b then falls far enough for M6 to win at V_int = 0.9 V
   and V_ext = 3.6 V.

### While VINT is off

When VDD comes up with VINT and A at 0 V, neither M3 nor M7 conducts, and the latch has no pull-down.
M4 and M6 race to lift b and g, and in the benches b wins and turns M6 off. Without M18, g would float
at whatever level the race left, about 1 V, and both devices of the predriver and of the output pair
would conduct. M18 takes its gate from b and holds g at 0 V, so z rests at VDD and Y at 0 V. Had g won
instead, M6 would hold it at VDD while b stayed low, which is also a state where no current flows.
`ifsb_x1` needs no such device, because its predriver reads b, which the race leaves at VDD.

## Devices

The table gives the sentence of the paper that each device rests on, with its section. "Ours" says
what the device does here.

| device | type | W/L (µm) | domain | paper | ours | size |
|---|---|---|---|---|---|---|
| M1 | NMOS | 1.0/0.45 | | II, "The first two stages (M1, M2, M3, and M4) ... are the most critical stage" | input stage pull-down | drives n1, the gates of M3 and M11 |
| M2 | PMOS | 2.52/0.45, nine fingers | VINT island | II, "if the voltage at the source of M2 is equal to V_int" | input stage pull-up, source and body on VINT | nine fingers of 0.28 µm, within the island's 0.29 µm, bring n1 up in time at V_int = 1.08 V |
| M3 | NMOS | 3.0/0.45, two fingers | | II, "the K_r in the second stage ... must be large enough" | pulls b low with V_int on its gate | K_r as built, below |
| M4 | PMOS | 0.3/0.45 | VDD well | II, as M3 | pulls b to V_ext, gate on g | the narrowest width in use, for a large K_r |
| M5 | | | | III.A, "deleting one transistor (transistor M5)" | not present | the IFSI has none |
| M6 | PMOS | 0.5/0.45 in `ifsi_x1`, 0.4/0.45 in `ifsb_x1` | VDD well | II, "feedback stage (M5, M6)" | pulls g to V_ext, gate on b | weak enough for M7 to win at V_int = 1.08 V; in `ifsi_x1`, where g drives the output, a little wider for g's rising edge |
| M7 | NMOS | 4.5/0.45, two fingers | | Table II, 3.2/0.8 in the IFSI in place of 8/0.8 | pulls g low with A on its gate, M6's partner in the feedback pair | wider than M3, so that g falls in time on the extracted netlist |
| M8 | | | | IV, M8 "needs to provide larger fanout" | not present | the output pair drives the load |
| M9 | PMOS | 0.3/0.45 in `ifsi_x1`, 0.6/0.45 in `ifsb_x1` | VDD well | III.A, "R9, R10 and CC" | series resistance above M4, gate on VSS in `ifsb_x1` and on n1 in `ifsi_x1` | eases M3's fight; in `ifsi_x1` narrower and weaker while n1 is at V_int, so that b falls far enough at a low V_int for M6 to overcome M18 |
| M10 | PMOS | 1.0/0.45 | VDD well | III.A, as M9 | series resistance above M6, gate on VSS | eases M7's fight |
| M11 | NMOS capacitor | 0.5/0.45 | | III.A, "The transistor M11 acts as a capacitor" | couples n1 onto g, gate on n1, source and drain on g | below |
| M12 | PMOS | 2.0/0.45 | VDD well | III.B, "M12 to charge the output voltage to V_ext" | part of the output pull-up | below |
| M13 | NMOS | 0.6/0.45 | | III.B, "M13 to discharge the output to ground" | part of the output pull-down | below |
| M14 | NMOS | 0.5/0.45 | | III.B, "the output stage (M14 - M15, Q1, and Q2)" | predriver pull-down into z | drives the output pair's gates |
| M15 | PMOS | 1.0/0.45 | VDD well | III.B, as M14 | predriver pull-up into z | as M14 |
| M16 | PMOS | 2.0/0.45 | VDD well | Q1 in III.B | output pull-up | with M12, twice the PMOS of `hv_inv_x1` |
| M17 | NMOS | 1.2/0.45 | | Q2 in III.B | output pull-down | with M13, 1.8 times the NMOS of `hv_inv_x1` |
| M18 | NMOS | 0.4/0.45 | | none | in `ifsi_x1` only, holds g low while b is high, gate on b | narrow, so that it loads b and g little; an NMOS under 0.39 µm has no room for a contact of its own on a signal net between the VSS rail's Metal1 space and the top of its Activ |

The domain column names the VINT island for M2 alone. Every other PMOS has its body on VDD, and every
NMOS has its body on VSS. `tests/test_converters.py` holds both schematics to these rules and to the
template's finger bands.

## Where this reading departs from the paper

### The link from the input stage

A first reading put an NMOS pass device between n1 and the second stage's input and left the boost to
M11 alone, with the paper's single input to the second stage. Such a pass device delivers at most
V_int less a threshold, about 0.5 V at V_int = 1.08 V. The second stage as built switches near 0.93 V
at the slow corner, as `doc/kr.md` shows in its "Second stage as built" table. The reading therefore
cannot convert at the slow corner. Here both nodes of the second stage are pulled down by NMOS devices
whose gates see the full V_int, M3 from n1 and M7 from A, and the feedback pair restores the upper rail.
The paper's condition still holds: no branch runs from V_ext to V_int.

### M11

The paper scales CC by the charge of the node it boosts. Its M11 has 64 µm² of gate against 8.96 µm² on
the gates of M3 and M4 of its second stage. At that ratio, M11 here would need 5.8 µm², for the 0.81 µm²
of gate on g. The bench `benches/study_m11.sp` compares three versions of `ifsi_x1` that differ in M11
alone. Run S1 is `signoff sim signoff/idle_swing.toml study_m11 --schematic` at commit `ac1577e`.

| corner | delay as built (ns) | delay without M11 (ns) | delay at the paper's ratio (ns) | lift as built (mV) | lift without M11 (mV) | lift at the paper's ratio (mV) |
|---|---|---|---|---|---|---|
| typ_1p20V_3p30V_25C | 0.849 | 0.824 | 0.999 | 177 | 187 | 120 |
| slow_1p08V_3p00V_125C | 1.420 | 1.373 | 1.712 | 177 | 186 | 113 |

In this circuit M11 does not shorten the delay. The gate of M11 loads n1 more than its charge helps g,
and at the paper's ratio the slow corner misses the delay limit. M11 stays at the smallest size, where it
keeps the paper's topology for the layout and lowers the island lift by 9 mV.

### M9 and M10

The paper names R9 and R10 in its Figure 5 beside CC. Here they are resistive PMOS devices in series
with the pull-ups, which is one reading of those words.

### The output stage

The paper turns Q1 and Q2 on at different times, to avoid short-circuit current, and adds M12 and M13
because an NPN totem pole stops a V_BE short of each rail. A CMOS pair reaches both rails by itself. M12
and M13 therefore share the gate node z with M16 and M17 and add to their widths. Together the four
devices make a 4.0 µm PMOS and a 1.8 µm NMOS. The converters first took the output stage of
`hv_inv_x1`, a 2.0 µm PMOS and a 1.0 µm NMOS, and missed the delay at 100 fF at the slow corner on
their extracted netlists. The wider output stage and M7 of 4.5 µm bring it within the limit, and
neither cell grows past 40 sites. The datasheet gives the headroom that rules out the NPN pair at V_ext.

## A second reading, where M11 alone moves g

The paper's section III.A can be read another way: the IFSI is "the circuit in Figure 1 (b)" less M5, so
that CC couples the input stage's edge onto the second stage's input and the feedback pair then holds
that node at its rail. `cells/study/ifsi_cc.spice` builds that reading as `ifsi_cc`, with M11 at the
paper's charge ratio, 19.3 µm² of gate against the 2.7 µm² of M4's gate on g. It also holds
`ifsi_cc_without_m11` and `ifsi_cc_split`, which has the output stage of the paper's section IV, its
pull-up and pull-down turned on at different times. No cell uses them.

`python -m idle_swing.study` (`make study`) runs both readings, the rivals and the kit's
`sg13g2_LevelUp` through one bench at both corners, and writes `doc/isi_study.md` with its plots. The
figures here come from its run I4.

The library keeps the first reading. At the slow corner `ifsi_x1` meets every locked row on its
schematic, with its least margin of 25 % on the delay at 100 fF, 1.231 ns against 1.65 ns. `ifsi_cc`
misses three rows. Its delay at 100 fF is 2.656 ns, 61 % over the limit, its delay-power product is
182.7 fJ against 60 fJ, and at V_int = 0.9 V it does not switch at all. It is better only in its island
lift, 87 mV against 173 mV.

The second reading is slow because g moves only by the charge that M11 couples, at most V_int times
M11's share of g's capacitance. That step leaves M4 little overdrive past its threshold, so M4 has to be
6 µm wide to lift b. M4 then needs the limiter M9 and an 8 µm M3 to lose the opposite fight, and M6 must
be weak enough to lose the race against the coupled step yet strong enough to settle g within the hold.
The output stage of section IV serves worse than the plain pair. `ifsi_cc_split` takes 6.725 ns at the
slow corner, since its pull-up waits for g, which rises slowly.

M11's effect is measured in each reading. In `ifsi_x1` it adds 0.048 ns at the slow corner and lowers
the island lift by 8 mV. In `isi_acc_x1` it adds 0.117 ns. In `ifsi_cc` it is what makes the circuit
switch, since without it g never crosses M4's threshold. The paper's claim about M11 holds in this
process only in the reading that the library does not keep.

## The rivals

`isi_basic_x1` and `isi_acc_x1` rebuild the paper's two earlier circuits, the basic ISI of its Figure 1
(a) and the acc ISI of its Figure 1 (b), from sections I, II and III.A and Table II. Both give Y = !A,
with the ports of `ifsi_x1`. The paper calls both circuits increased swing inverters (section I), and its
four stages invert three times on the way from A to Y. The schematics are `cells/isi_basic_x1.spice`
and `cells/isi_acc_x1.spice`. Every device is `sg13_hv_nmos` or `sg13_hv_pmos` at L = 0.45 µm, and M2
alone sits in the VINT island.

### How a signal passes

1. The input stage, M1 and M2, inverts A on V_int into node n1, as in `ifsi_x1`.
2. M5 passes n1 onto node g, the point A of the paper's Figure 5. Its gate is on VINT, so g follows n1
   up to V_int less a threshold and no further.
3. When n1 rises, M3 pulls node b low against M4, whose gate is still near g's low level. M6 then
   lifts g to V_ext, which turns M4 off. M5 is off by then, because its source n1 sits at its gate
   voltage, so no current runs from VDD into VINT.
4. When n1 falls, M1 pulls g low through M5 against M6. M4 then pulls b to V_ext, which turns M6 off.
   After every edge b and g rest at the rails, and no current flows.
5. The output stage, M7 and M8, inverts b into Y.
6. In `isi_acc_x1` a second branch joins n1 and g beside M5: M9, the MOS capacitor M11 and M10 in
   series.

### isi_basic_x1

| device | type | W/L (µm) | fingers | domain | drain, gate, source | paper | size |
|---|---|---|---|---|---|---|---|
| M1 | NMOS | 4.0/0.45 | 2 | | n1, A, VSS | II, "The first two stages (M1, M2, M3, and M4) ... are the most critical stage" | pulls g low through M5 against M6 at full V_SG |
| M2 | PMOS | 2.52/0.45 | 9 | VINT island | n1, A, VINT | II, "if the voltage at the source of M2 is equal to V_int" | as in `ifsi_x1` |
| M3 | NMOS | 3.0/0.45 | 2 | | b, n1, VSS | II, "the K_r in the second stage ... must be large enough" | as in `ifsi_x1`, wins against M4 with V_int on its gate |
| M4 | PMOS | 0.4/0.45 | 1 | VDD well | b, g, VDD | II, as M3 | weak enough for M3 to win while g sits near V_int less a threshold |
| M5 | NMOS | 4.0/0.45 | 2 | | g, VINT, n1 | III.A, "The voltage at B is higher than the voltage at A since M5 is connected to V_int" | as M1, in series with it |
| M6 | PMOS | 0.3/0.45 | 1 | VDD well | g, b, VDD | II, "feedback stage (M5, M6)" | the narrowest width in use, for M1 and M5 to win |
| M7 | NMOS | 1.0/0.45 | 1 | | Y, b, VSS | II, "at least four stages of CMOS inverters" | the output NMOS of `hv_inv_x1` |
| M8 | PMOS | 2.0/0.45 | 1 | VDD well | Y, b, VDD | IV, M8 "needs to provide larger fanout" | the output PMOS of `hv_inv_x1`, twice M7 as in Table II |

### isi_acc_x1

`isi_acc_x1` holds the eight devices of `isi_basic_x1` at the same sizes and adds three.

| device | type | W/L (µm) | fingers | domain | drain, gate, source | paper | size |
|---|---|---|---|---|---|---|---|
| M9 | NMOS | 4.0/0.45 | 2 | | c9, VINT, n1 | III.A, M5 "is connected in parallel to R9, R10 and CC" | as M5, as Table II gives both 8/0.8 |
| M11 | NMOS capacitor | 2.86/0.45 | 2 | | c9, c10, c9 | III.A, "The existence of CC can provide a dynamic boost" | gate on c10, source and drain on c9, below |
| M10 | PMOS | 1.6/0.45 | 1 | VDD well | g, VSS, c10 | III.A, as M9 | M9's width at Table II's ratio of 3.2 to 8 |

The domain column names the VINT island for M2 alone. Every other PMOS has its body on VDD, and every
NMOS has its body on VSS. `tests/test_isi_benches.py` holds both schematics to these rules and to the
template's finger bands.

### Sizing

Table II gives M1 to M4 the same sizes in all four circuits, so M2 and M3 keep their sizes from
`ifsi_x1`. M1 is four times as wide as in `ifsi_x1`. In the rivals M1 pulls g low through M5, and the
pair must beat M6 with V_int on its gates while M6 sees the full V_ext. M4 and M6 are as narrow as M3
and the pair M1 and M5 need, so that each fight ends at both corners. M7 and M8 make the output stage of
`hv_inv_x1`, and M8 is twice M7 as in Table II. The converters' output stage is about twice as wide.

M11 follows the charge rule of the architecture. The paper has 64 µm² of M11 gate against 8.96 µm² on
the gates of M3 and M4, which its node A drives. Here g drives the gate of M4 alone, 0.18 µm², so M11
takes 1.29 µm² of gate, 2.86 µm at L = 0.45 µm.

### Where this reading departs from the paper

In the paper's Figure 2 one input drives both gates of a stage. Here M3 takes n1 and only M4 takes g. M5
delivers at most V_int less its threshold to g. At the slow corner `doc/kr.md` fits 0.558 V for the NMOS
threshold at V_int = 1.08 V, so g reaches at most 0.52 V, and less with the body effect. That is no more
than the 0.521 V threshold of M3 at V_DS = 3.0 V. With its gate on g, M3 could not pull b low against
M4. With its gate on n1, M3 sees the full V_int, as M3 does in `ifsi_x1`.

The paper names R9, R10 and CC in its Figure 5 (a) and puts M5 in parallel with them. Here they are M9,
M10 and M11 in series between n1 and g, which is one reading of those words. M9 has its gate on VINT
like M5, so the rise of g to V_ext cannot couple through M11 onto n1 and lift the island.

## K_r

The K_r tool sizes a plain inverter whose two gates share one input, as in the paper's Figure 2. Its
tables are in `doc/kr.md`. The least K_r that keeps V_IH 0.15 V below V_int proved too small in
simulation, so the second stage takes its widths from the cross-coupled circuit instead. The table
"Second stage as built" gives the prediction and the simulated curve at M3 = 3.0 µm and M4 = 0.3 µm.
