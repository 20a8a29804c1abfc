# Bootstrapped sampling switch

## 1 Function

The cell samples VIN onto a 2 pF capacitor at VOUT. It tracks while CLK is high and holds while CLK is low, at 10 MS/s. The switch MS is an `sg13_hv_nmos` whose gate is lifted to about VIN plus VDD in track, so that its gate-source voltage stays nearly constant over the 0.1 V to 3.2 V input range. The first cut described here was sized by hand. The sizing engine replaces these sizes in release 1.

## 2 Pins

The cell has five pins.

| Pin  | Direction | Function                                 |
|------|-----------|------------------------------------------|
| VDD  | supply    | 3.0 V to 3.3 V                           |
| VSS  | supply    | ground and substrate                     |
| CLK  | input     | track when high, hold when low           |
| VIN  | input     | analog input, 0.1 V to 3.2 V             |
| VOUT | output    | to the 2 pF sampling capacitor           |

## 3 Circuit

### 3.1 Operation

In hold, MCB pulls the bottom plate CB of the bootstrap capacitor CBOOT to VSS and the charger MCH fills it to VDD from the top plate CT. The gate G of MS is held at VSS through the relief device MR and the foot MN.

At the track edge MK pulls node X down to CB. The PMOS MP then joins CT to G, MB joins CB to VIN, and G rises to VIN plus the stored voltage. MX keeps X on CB for the rest of the track phase, so X follows the input.

At the hold edge MXP lifts X to VDD and MN pulls G down through MR. The switch opens on this edge. MCB then empties CB and the charger starts again.

CBL, a MIM capacitor from CB to VSS, holds the bottom plate steady through the hold edge. It was added once extraction showed the second harmonic to depend on the fixed capacitance on CB (section 5.1). The likely path is MP, which at the hold edge still joins CT to G for as long as CT stands more than a threshold above VDD, so that the fall of G depends on how far CT sags, and that depends on the input.

The bulk BW of MS is switched. In track MBT, gated by G, ties it to VIN, so the threshold of MS does not move with the input. In hold MBH ties it to VSS, so the junctions of MS stay reverse-biased however far VIN moves during the hold. MBH is driven through a delay of two long-channel inverters (CKE, CKD), so that the bulk is released only after MS has opened.

### 3.2 Voltage stress

G and CT reach VIN plus VDD, about 6 V. Each device that touches them is placed so that, in steady track and in steady hold, no terminal pair spans more than the boost voltage. Section 7 gives the transient at the hold edge where this does not yet hold. MB, MX, MK, MR and MC sit in an isolated p-well on CB. MS and MBT sit in an isolated p-well on BW. Both isolation rings are on VDD. MP has its n-well on CT. The charger MCH has its n-well on NW, which the pair MWA and MWB holds at the higher of VDD and CT.

MR is the stress-limiting device. Its gate is X, which equals the input in track, and its source N1 is held on CB in track by the weak keeper MC. MR therefore sees only the boost voltage between G and N1 in track, and MN sees no more than the input. A short across MR would put G on MN's drain.

### 3.3 Devices

The device table `devices.toml` is the single source of sizes. The schematic is typed out of it by `xschem/make_schematic.py`, and the layout script reads it too. All gate lengths are at least 0.6 um for NMOS and 0.5 um for PMOS, the lengths for which the kit states the gate-oxide rating.

| Device | Type | W (um) | L (um) | Fingers | Bulk | Role                                  |
|--------|------|-------:|-------:|--------:|------|---------------------------------------|
| MS     | hv n |     12 |    0.6 |       2 | BW   | sampling switch                       |
| MBT    | hv n |      2 |    0.6 |       1 | BW   | bulk to VIN in track                  |
| MBH    | hv n |      1 |    0.6 |       1 | VSS  | bulk to VSS in hold                   |
| MB     | hv n |     20 |    0.6 |       2 | CB   | bottom plate to VIN in track          |
| MCB    | hv n |     30 |    0.6 |       4 | VSS  | bottom plate to VSS in hold           |
| MX     | hv n |      1 |    2.0 |       1 | CB   | keeps X on CB in track                |
| MK     | hv n |      2 |    0.6 |       1 | CB   | pulls X down at the track edge        |
| MXP    | hv p |     10 |    0.5 |       1 | VDD  | lifts X to VDD in hold                |
| MR     | hv n |     30 |    0.6 |       4 | CB   | relief device of the gate pull-down   |
| MN     | hv n |     30 |    0.6 |       4 | VSS  | foot of the gate pull-down            |
| MC     | hv n |    0.5 |    5.0 |       1 | CB   | keeps N1 on CB in track               |
| MP     | hv p |      2 |    0.5 |       1 | CT   | top plate to gate in track            |
| MCH    | hv p |     10 |    0.5 |       1 | NW   | charger                               |
| MWA    | hv p |      1 |    0.5 |       1 | NW   | well selector, VDD side               |
| MWB    | hv p |      1 |    0.5 |       1 | NW   | well selector, CT side                |
| MINP   | hv p |     16 |    0.5 |       2 | VDD  | clock inverter                        |
| MINN   | hv n |      8 |    0.6 |       1 | VSS  | clock inverter                        |
| MD1P, MD2P | hv p | 1 |    4.0 |       1 | VDD  | bulk release delay                    |
| MD1N, MD2N | hv n | 1 |    4.0 |       1 | VSS  | bulk release delay                    |
| CBOOT  | MIM  |     30 |     30 |         |      | bootstrap capacitor, 1.35 pF          |
| CBL    | MIM  |     16 |     16 |         |      | fixed load on CB, 0.38 pF             |

## 4 First sizing

### 4.1 Sampling capacitor and noise

The 2 pF of the specification gives a sampled noise of sqrt(kT/Cs) = 45 uV rms at 27 C and 52 uV rms at 125 C. The 12-bit LSB over the 3.1 V input span is 757 uV, and a quarter of it, the settling and droop bound, is 189 uV.

### 4.2 SFDR budget

The binding SFDR row is 72 dB, a spur of 2.5e-4 of the carrier. Two mechanisms share it, each given 78 dB (1.26e-4), so that the two add to no more than the row even in phase. The first is tracking distortion, from the spread of the on-resistance over the input. The second is the hold edge, where the channel charge and the overlap charge of MS and the timing of the gate's fall all depend a little on the input. Supply ripple through CBOOT is judged by its own rows.

### 4.3 Switch width

Tracking distortion is HD ≈ π fin Ron Cs δ. With fin = 4.84 MHz and Cs = 2.2 pF at the wcs corner, π fin Cs is 3.35e-5 per ohm, so the 78 dB share needs Ron δ ≤ 3.8 ohm. With the bulk switched to the source, δ comes only from the variation of the gate-source voltage over the input. Taking the gate charge of MS and MB at 3 fF per um of width, 96 fF for the 32 um of section 3.3, the track gate-source voltage falls by 96 fF × 3.1 V / 1.51 pF = 0.20 V over the input range, a deviation of ±0.1 V from its mean on an overdrive of about 1.9 V at ss_hot. That gives δ = 5% and asks for Ron ≤ 73 ohm. Ron times width at ss_hot is 3228 ohm um (Design review of the architecture, finding R9), so the tracking share alone would ask for 44 um.

The hold-edge share bounds the width from above, and it binds first. It grows with W, as the width sweep of section 5.1 shows. At 16 um the extracted cell reads 71.3 dB at tt, and at 12 um all three corners clear 72 dB, so the width was cut to 12 um, drawn as two fingers of 6 um. At that width the third harmonic, the mark of tracking distortion, is the largest spur only at ss_hot, and it stays below the share that the 3 fF per um estimate predicts. The sizing engine takes the gate charge from the tables in release 1 and will tell how far that estimate is pessimistic.

### 4.4 Settling

Ron of the 12 um switch at ss_hot is 3228 / 12 = 269 ohm, so the time constant on 2.2 pF is 0.59 ns. Settling to a quarter LSB from a full-scale step takes ln(3.1 V / 189 uV) = 9.7 time constants, 5.7 ns. With a gate rise of 2 ns the step settles in about 8 ns, against the 20 ns of the settling row.

### 4.5 Bootstrap capacitor

The gate node carries the gate charge of MS and MB at about 3 fF per um of width, 96 fF for 32 um, and the gates and junctions of MBT, MX, MC, MCH and MR, about 60 fF more. With Cp near 160 fF, a CBOOT of 1.35 pF (30 um by 30 um at 1.5 fF/um2) keeps the boost ratio CBOOT / (CBOOT + Cp) at 0.89, which puts the track gate-source voltage near 2.9 V at 3.3 V supply. CBOOT was not made larger, since a higher gate voltage raises the channel charge of MS and with it the hold-edge share.

### 4.6 Gate rise and drive

MP is 2 um wide, so that G rises slowly enough for VOUT to follow before G arrives at its full value. This keeps the largest gate-drain voltage of MS in the sfdr bench, printed as `sfdr.ms_vgd_max_v`, near the 3.3 V rating. The charger must refill CBOOT within about 0.3 of the 100 ns period, I = CBOOT VDD / (0.3 T) = 150 uA, well inside what a 10 um hv PMOS gives.

The gate pull-down must be fast and equal for all inputs, since a hold edge whose timing moves with the input turns the steep near-Nyquist input into distortion. MR and MN are therefore 30 um wide against the 2 um of MP, and the clock inverter that drives MN is sized up to match.

## 5 Simulated figures

### 5.1 Width sweep

The width of MS was chosen with the sfdr bench. The table below gives it for three widths of MS, each as two fingers, with every other size as committed. Each figure comes from `signoff sim signoff/bootstrap_switch.toml sfdr --corner CORNER --samples 0`, on the schematic netlist with `--schematic` and otherwise on the netlist that Magic extracts from the layout, after the width in `devices.toml` was changed and the schematic, netlist and layout were remade.

| W of MS (um) | Netlist   | tt (dB) | ss_hot (dB) | ff_hot (dB) |
|-------------:|-----------|--------:|------------:|------------:|
|            8 | schematic |    78.7 |        71.9 |        73.4 |
|            8 | extracted |    75.6 |        70.3 |        71.2 |
|           12 | schematic |    75.1 |        75.5 |        76.5 |
|           12 | extracted |    74.9 |        73.6 |        75.0 |
|           16 | schematic |    70.8 |        73.9 |        72.4 |
|           16 | extracted |    71.3 |        72.4 |        72.6 |

A narrower switch loses the third harmonic of tracking at ss_hot, and a wider one loses the second harmonic of the hold edge at tt and ff_hot. At 12 um every corner clears the 72 dB row by at least 1.6 dB after extraction.

The cell without CBL, as in commit 6b77b64, read 71.4 dB at tt, 66.7 dB at ss_hot and 68.4 dB at ff_hot in a run of `signoff run signoff/bootstrap_switch.toml`. With the kit's isolbox subcircuit of the CB well added to the extracted netlist of that run, the ss_hot deck read 71.9 dB. The junction capacitance of the CB well had been holding CB in the schematic, which still held the isolbox then, and Magic extracts no isolbox. CBL puts a drawn capacitance of the same order in its place.

### 5.2 Sign-off figures

The table below gives the figures of the committed cell from `signoff run signoff/bootstrap_switch.toml`, on the netlist extracted from the layout. The stress hazards are printed by the sfdr bench for the record and gate nothing.

| Figure                        | tt      | ss_hot  | ff_hot  | Row             |
|-------------------------------|--------:|--------:|--------:|-----------------|
| `sfdr.sfdr_db`                | 74.92   | 73.58   | 75.03   | at least 72 dB  |
| largest spur                  | HD2     | HD3     | HD2     |                 |
| `sfdr.ms_vgd_max_v`           | 3.06 V  | 2.94 V  | 3.09 V  |                 |
| `sfdr.mp_vsd_max_v`           | 3.89 V  | 3.53 V  | 3.80 V  |                 |

Over 20 fixed-seed mismatch samples at tt the sfdr bench read 74.78 dB to 75.08 dB, against the 72 dB of the sfdr_mc row. The cell measures 6483 um2 against 15000 um2. One run of the sfdr bench on the extracted cell at tt takes 47 s of wall time on one core, extraction included.

The sfdr row catches a bootstrap capacitor that is too small. The planted fault `cboot_quarter_sfdr` cuts CBOOT to 15 um by 15 um in a copy of the project. In `signoff run signoff/bootstrap_switch.toml --only faults` the extracted copy read 63.0 dB at tt, 57.5 dB at ss_hot and 56.5 dB at ff_hot, and the row failed as it must. The same copy passed `signoff run signoff/bootstrap_switch.toml --only drc,lvs`, so the fault is seen by the bench alone.

## 6 Layout

The layout is drawn by `layout/bootstrap_switch.py` from the kit's SG13_dev PCells and written to `build/gds/bootstrap_switch.gds`. It reads every width, length and finger count from `devices.toml`. The devices stand in one row above a channel of Metal3 buses, one for each net, and each terminal drops to its bus on a Metal2 stub. CBOOT and CBL sit at the right end over the channel. One guard ring of substrate ties encloses the whole cell, and every port and inner net is labelled on its bus.

VOUT leaves MS straight upwards on Metal2, away from every other net, and a Metal1 shield on VSS runs over each gate finger of MS between its source and drain strips. The extracted coupling from VIN to VOUT is 0.008 fF, against the 0.12 fF that the droop row allows on 2 pF. In an extraction of the layout before the shield was drawn, the strips of MS alone coupled 0.51 fF.

## 7 Open items

The stress check is not yet written. The sfdr bench prints two hazards it sees for the record. The gate-drain voltage of MS (`sfdr.ms_vgd_max_v`) stays under the rating, at 2.94 V to 3.09 V, once MP was cut to 2 um. The voltage from CT to G (`sfdr.mp_vsd_max_v`), which MP sees from source to drain and MCH from drain to gate, reaches 3.89 V at tt. In a rerun of the tt deck of the sign-off run with G and CT saved, it peaks 0.41 ns after a track edge, where G is pulled to -0.56 V while CT still stands at VDD. At that edge MK pulls X down and CKB falls, and the charge that MR and MN release lands on G and N1. That undershoot has to be mended before the stress row can be met.

The junctions bench clocks the extracted cell with a full-scale sine and prints the largest forward bias of each well junction, read from node voltages after the first two periods. No row reads it yet, so `signoff run` does not run it. The table below gives the junctions that are forward-biased by more than 0.1 V at some corner, each figure from `signoff sim signoff/bootstrap_switch.toml junctions --corner CORNER --samples 0`.

| Junction                                   | Figure                    | tt     | ss_hot | ff_hot |
|--------------------------------------------|---------------------------|-------:|-------:|-------:|
| p+ at VDD over the n-well NW               | `junctions.vdd_over_nw_v` | 0.31 V | 0.26 V | 0.33 V |
| p+ at CT over the n-well NW                | `junctions.ct_over_nw_v`  | 0.30 V | 0.24 V | 0.25 V |
| p+ of MP at G over its n-well CT           | `junctions.g_over_ct_v`   | 0.12 V | 0.11 V | 0.12 V |
| p-well BW over its ring on VDD             | `junctions.bw_over_ring_v`| -0.10 V| 0.20 V | -0.10 V|
| p-well CB over its ring on VDD             | `junctions.cb_over_ring_v`| -0.10 V| 0.20 V | -0.10 V|
| p-well BW over the n+ of VOUT              | `junctions.bw_over_vout_v`| 0.22 V | 0.29 V | 0.22 V |
| p-well CB over the n+ of X                 | `junctions.cb_over_x_v`   | 0.19 V | 0.30 V | 0.18 V |
| p-well CB over the n+ of N1                | `junctions.cb_over_n1_v`  | 1.27 V | 1.13 V | 1.15 V |
| p-well CB over the n+ of G                 | `junctions.cb_over_g_v`   | 0.63 V | 0.56 V | 0.54 V |

The selector leaves NW floating while CT and VDD are within a threshold of each other. The rings are forward-biased only when VIN at 3.2 V stands above a supply of 3.0 V. The n+ of N1 is worst at the hold edge, where MN pulls N1 down while MB still holds CB near the input. The n+ of G, the drain of MR, is worst at the track edge, where G undershoots VSS as described above. A row on the largest forward bias of any well junction belongs with the stress bench and is listed with the stress row in `signoff/pending`.

The kit's isolbox has no place in the LVS netlist. Magic extracts each isolated p-well as its own net, which LVS compares through the bulk of every device in it, but it extracts no isolbox device. The isolbox instances carry `lvs_ignore` in the schematic, and the junction diodes of the isolbox are therefore missing from both the LVS netlist and the extracted netlist.
