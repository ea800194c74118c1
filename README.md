# reiquad

reiquad is a soft-error-tolerant SRAM macro of 32 words by 8 bits for the packet buffers of an optical-link switch
on IHP SG13G2. Its 256 bits are Quatro-10T quad-node cells, which read differentially and recover from a 1-to-0
strike at any single node. Every device is an sg13_lv transistor, the macro runs at 100 MHz from one supply of
1.08 to 1.32 V over -40 to 85 C, and nothing is trimmed.

The pull-ups of the accessed nodes A and B (P1, P2) sit on VDD, and those of C and D (P3, P4) on a rail per column
(vddc). In a write the selected column's rail drops to a floor about Vtn above ground while CLK is high, which
weakens exactly the devices that fight the write. The access devices are 0.30/0.30 um, long enough that BL pulls A
below P1 near threshold at 1.08 V and -40 C. The unwritten cells of a written column keep A and B at full swing,
and their critical charge is held at the simulated floor.

The sense amplifier is a double-tail latch: an NMOS input stage integrates onto two nodes, which drive the PMOS
inputs of a second, latching stage. Inverters keep the SR latch that holds Q off the latch outputs, and the idle
write driver shows DL and DLB the same off device, so the threshold in use does not move with the last decision or
the write data.

The tile is drawn (layout/tile.py, picture in doc/layout.png): one slice's bottom four rows over its column
periphery and sense amplifier, 7.80 by 86.05 um. Both pairs of the sense amplifier are interdigitated A B A B and
wired as mirror images, because 1 fF more on one of its internal nodes shifts the threshold by about 5 mV (see the
design failures note). signoff/tile.toml checks the tile's DRC, LVS and extraction and holds its offset rows on the
extraction. The macro's benches that hold the periphery (array_rw, array_distinct, read_split, sa_offset, power and
leakage) simulate eight extracted tiles, with the drawn cell's wire loads for the 12 rows above them.

The same-potential pairs A/D and B/C sit at opposite corners of the cell, 2.65 um apart at the closest approach
of their drains (as `python3 layout/tile.py` prints it), because a strike whose charge is shared by both nodes of
such a pair can flip the cell (the Quatro-10T paper, section II). The layout test holds the spacing above 2.0 um
and above that of every pair of opposite potential. By the same measure (the spacing function of
layout/quatro10t.py on the drawn cell) the nearest of those are A/B at 0.72 um, C/D at 1.26 um and A/C and B/D at
1.81 um, so a placement that brings A and D (or B and C) into one row or one column of the cell fails it.

## Block diagram

```
 CLK EN WE RST_N A[4:0] D[7:0]
   |  |  |    |     |     |
 +-v--v--v----v-----v-----v---+ DWL  +--------------------------------------------+
 | reiquad_ctrl: latches open |<-----|  16 x 16 quatro10t, rail vddc per column   |
 | while CLK and DWL are low  |      |  (8 slices of 2 columns; the bottom 4 rows |
 +--+---------+--------+------+      |   of each slice form the tile)             |
    | RA[3:0] | SEL0/1 | WD[7:0]     +--------------------------------------------+
    v  RD WR  |        |     WL[15:0] ^                  | BL/BLB/vddc x 16
 +------------+  |     |    +---------+---+  +-----------v-----------------------+
 | row_decoder   |     |    | replica_timer |  | column_io x 8: precharge, 2:1 mux,|
 | predecode,    |<----+----| dummy rows,   |->| write driver, rail assist         |
 | wl_driver x16 | WLEN     | replica column|  | sense_amp x 8: double tail, SR    |
 +---------------+  PRE_N SE WDEN WA DWL    |  +-----------+-----------------------+
                            +---------------+              v Q[7:0]
```

| Port | Direction | Width | Description |
|---|---|---|---|
| CLK | in | 1 | an access runs while CLK is high |
| RST_N | in | 1 | asynchronous reset of the input latches, active low |
| EN | in | 1 | access enable |
| WE | in | 1 | 1 writes, 0 reads |
| A | in | 5 | word address: A[0] picks the column of each slice, A[4:1] the row |
| D | in | 8 | write data |
| Q | out | 8 | read data, held through writes and idle cycles until the next read |
| VDD, VSS | supply | | one macro supply |

A, EN, WE and D change once a cycle, 3 ns before CLK rises, and hold for the rest of the cycle, as every bench
that clocks the macro drives them (array_rw, array_distinct and power, from 0.1 ns source edges through kit
buffers); no other input timing is characterised. D must not change just after CLK rises, because the data
latches close later than CLK: their enable is CLK gated with EN, WE and the dummy word line.

## Results

The macro's rows are judged in CI on the whole macro with eight extracted tiles in the array (array_rw,
array_distinct, read_split, sa_offset, power and leakage). The 12 rows above each tile, the decoder, the timer and
the control logic are schematics with the wire loads of the drawn cell (run X1). signoff's table calls every row of
signoff/reiquad.toml "schematic", because the kit's standard cells and those blocks have no layout; the tile in
each of those runs is its extraction (689 capacitors, seen in the run folders' netlists). read_snm, write_margin
and the critical-charge rows are on the cell's schematic, as the specification has them. The tile's own rows are
judged on its extraction in signoff/tile.toml. Each figure names the run that made it (listed below). CPU is one
run of the bench (one sample) at tt, from the CI run's folders, where every simulation had a core of its own.

| Row | Limit | Worst | Where | Netlist | Run | CPU of one run | Status |
|---|---|---|---|---|---|---|---|
| rw_typical, rw_corners | 0 bit errors | 0 | every corner, 2 samples each | extracted tile in the array | CI | 44 min | met |
| clk_to_q | at most 5 ns | 2.09 ns | ss_cold sample 1 | extracted tile in the array | CI | shared with rw_corners | met |
| wl_unselected_peak | at most 108 mV | 17.4 mV | ff_hot sample 1 | extracted tile in the array | CI | shared with rw_corners | met |
| array_split | at least 20 mV | 127.2 mV | sf_cold sample 2 | extracted tile in the array | CI | shared with rw_corners | met |
| rw_missing_q_edges | 0 | 0 | every corner, 2 samples each | extracted tile in the array | CI | shared with rw_corners | met |
| rw_distinct, distinct_missing_q_edges | 0 | 0 | tt | extracted tile in the array | CI | 23 min | met |
| read_snm | at least 100 mV | 142.4 mV | fs_hot, worst of 30 | cell schematic | CI | 5 s | met |
| write_margin | at least 200 mV | 232 mV | ss_cold, worst of 30 | cell schematic with the column's driver | CI | 24 s | met |
| sa_offset_sigma | at most 10 mV | 4.62 mV | ff_hot, 30 samples | extracted tile | CI | 26 s | met |
| sa_threshold_in_use | mean at most 5 mV | 11.67 mV | ff_hot, 30 samples | extracted tile | CI | shared with sa_offset_sigma | unmet, pending |
| bitline_split | at least 20 mV | 153.3 mV | sf_cold | extracted tile | CI | 132 s | met |
| sense margin (goal) | at least 20 mV | 125.6 mV | 153.3 - 6 x 4.62 | extracted tile | CI | | met |
| split_read_errors | 0 | 0 | every corner | extracted tile | CI | shared with bitline_split | met |
| qcrit_ratio | at least 1.5 | 1.69 | ss_cold | cell schematic | CI | 35 s (about 80 runs) | met |
| strike_10x | 0 flips | 0 | every corner | cell schematic | CI | shared with qcrit_ratio | met |
| qcrit_collapsed | at least 1.5 | 1.64 | ss_cold, rail floor 592 mV | cell schematic | CI | shared with qcrit_ratio | met |
| strike_collapsed | 0 flips | 0 | every corner | cell schematic | CI | shared with qcrit_ratio | met |
| power | at most 0.2 mW | 0.522 mW | tt | extracted tile in the array | CI | 5.5 min | unmet, pending |
| power_read_errors | 0 | 0 | tt | extracted tile in the array | CI | shared with power | met |
| retention_leakage (stretch) | at most 3 nA a bit | 82.0 nA | ff_hot | extracted tile in the array | CI | 46 s | unmet, stretch |
| leakage_flipped_cells | 0 | 0 | ff_hot | extracted tile in the array | CI | shared with retention_leakage | met |
| tile_sa_offset_sigma | at most 10 mV | 4.61 mV | tt, 30 samples | extracted tile | CI | 39 s | met |
| tile_sa_threshold_in_use | mean at most 5 mV | 10.79 mV | tt, 30 samples | extracted tile | CI | shared with tile_sa_offset_sigma | unmet, pending |
| model_split | at most 10% | | | | | | not built |
| model_read_fail (stretch) | below 1e-9 | | | | | | not built |
| logic_bench, logic_reset | 0 | | | | | | not built |
| route_violations, setup_slack, hold_slack | 0, 0 ns, 0 ns | | | | | | not built |

The threshold in use is taken at the amplifier's inputs since this landing, and it misses its row at every corner
(9.7 to 11.7 mV against 5). Most of it is systematic, from the unequal bit lines: with BLB loaded as heavily as BL
in a probe copy of the bench, the threshold at tt without mismatch moved from -10.7 to -3.2 mV (runs S1 and S2).
The sigma is the same at the inputs as it was at the sources. Power at tt is 5.22 pJ a cycle: io 1.78 pJ, sense
amplifiers 1.05, timer 1.02, control 0.66, cells 0.54 and decoder 0.17 (CI).

Per corner, from the CI run (the worst sample where the row takes samples):

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read_snm, worst of 30 (mV) | 180.5 | 189.3 | 146.3 | 175.6 | 142.4 |
| write_margin, worst of 30 (mV) | 384 | 232 | 520 | 240 | 368 |
| sa_offset sigma, 30 samples (mV) | 4.09 | 3.57 | 4.62 | 3.70 | 4.41 |
| sa threshold in use, mean of the worst state over 30 samples (mV) | 10.78 | 10.08 | 11.67 | 9.74 | 10.68 |
| split at SE, read of 0 and read of 1 (mV) | 171.7, 212.6 | 164.9, 202.4 | 172.1, 212.8 | 153.3, 188.9 | 165.4, 204.5 |
| word line to SE (ns) | 0.28 | 0.44 | 0.21 | 0.34 | 0.37 |
| CLK to Q, worst of 2 (ns) | 1.34 | 2.09 | 1.00 | 1.65 | 1.76 |
| smallest split at SE in the array run, worst of 2 (mV) | 144.0 | 136.2 | 145.8 | 127.2 | 137.4 |
| unselected word-line peak, worst of 2 (mV) | 11.8 | 8.9 | 17.4 | 11.7 | 10.1 |
| qcrit_ratio | 1.98 | 1.69 | 2.16 | 1.99 | 1.71 |
| qcrit_collapsed_ratio | 1.92 | 1.64 | 2.09 | 1.92 | 1.66 |
| rail floor in a write (mV) | 510 | 592 | 417 | 569 | 443 |

Runs:

- CI: the fresh-clone run of `.ci/run` (`make test`) on commit 43debf2, 2026-12-24, 8 cores (see CI below).
- X1: `signoff extract` of the drawn four by two array (`python3 layout/tile.py`) against a schematic of its eight
  cells, in a configuration outside the project: 3.2 fF a row on bl, 1.9 fF on blb, 2.2 fF on the column rail and
  1.0 fF a cell on the word line. Every wire load of the macro, the replica and the benches comes from it.
- E10: `signoff sim signoff/reiquad.toml array_rw --corner tt --samples 0 -j 1` on the extracted tile, 2026-12-24,
  with four to six other simulations on the 8 cores: 0 bit errors and 0 missing Q edges, CLK to Q 1.33 ns,
  smallest split at SE 156.4 mV, unselected word-line peak 11.7 mV, about 40 CPU minutes.
- D3: `signoff sim signoff/reiquad.toml write_margin --corner tt,ff_hot,fs_hot --samples 30`: worst 384, 520 and
  368 mV, as in CI.
- S1: `signoff sim signoff/tile.toml sa_offset --corner tt --samples 0` with the threshold at the inputs: offset
  -10.75 mV, worst state 11.03 mV. With `--schematic` (the tile's schematic, without its own four rows of bit-line
  wiring) it was -11.99 mV.
- S2: S1 on a probe copy of the bench (not committed) whose BLB load is 48.4 fF in place of 28 fF, so that BL and
  BLB carry the same total with the tile's extracted 14.3 and 8.9 fF: offset -3.17 mV.
- S3: `signoff sim signoff/reiquad.toml sa_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2`: worst
  state 7.9 to 13.0 mV over the five corners, with no failed measure.
- X2: `signoff sim signoff/reiquad.toml snm write_margin sa_offset read_split seu --corner ff_hot --at vdd=1.08
  --samples 30` (see Crossings).
- M1: a scratch run of the kit's KLayout DRC deck (flat mode, one thread) on three tiles in a row, outside the
  project (see slice_mirror_abutment in signoff/pending).
- Earlier runs that the design failures note cites: W1, `signoff sim signoff/reiquad.toml read_split --corner C`
  at each corner on the schematic tile; W2, `signoff sim signoff/reiquad.toml sa_offset --corner C --samples 30`
  at each corner, with the threshold taken at the bench's sources; W4, `signoff sim signoff/reiquad.toml power
  --corner tt` on the schematic tile, 5.31 pJ a cycle; E1, E3, E5 and E6, the same benches with the tile extracted
  at commit fe48c08 (E1 array_rw at tt, 0 bit errors and about 40 CPU minutes; E3 power at tt, 0.522 mW; E5 and E6
  sa_offset at ff_hot with 30 samples, sigma 4.86 and 4.63 mV, the threshold taken at the sources).

### Crossings

Each block's shortest bench was run once at ff, 1.08 V and 85 C, where the cell has its lowest read SNM (run X2,
on the present design, with the extracted tile in sa_offset and read_split). ss at 1.08 V and -40 C is the ss_cold
corner itself. The schematics hold no kit resistor or capacitor, so the res and cap corners act only on the
extracted tile's wiring, and no crossing of them against the MOS corners has been run.

| Bench | Figure at ff, 1.08 V, 85 C | Limit |
|---|---|---|
| snm, 30 samples | 127.1 mV | at least 100 mV |
| write_margin, 30 samples | 384 mV | at least 200 mV |
| sa_offset, 30 samples | sigma 4.35 mV, threshold in use 10.05 mV | 10 mV; 5 mV (unmet, as at every corner) |
| read_split | 149.5 mV, 0 read errors; 142.6 mV at worst over 30 mismatch samples | at least 20 mV |
| seu | qcrit_ratio 2.05, qcrit_collapsed_ratio 1.99 (floor 416 mV), no flips; over 30 mismatch samples at worst 1.80 and 1.75, no flips | 1.5; 0 |

### CI

`make test` in a fresh clone runs the tests and `signoff run -j 8` (the number of cores) on signoff/reiquad.toml and
then signoff/tile.toml. On 2026-12-24 the fresh-clone `.ci/run` of commit 43debf2 took 5910 s (98.5 minutes) on 8
cores and exited 0: 164 tests passed, and both configurations were OPEN with every failing item on the pending list.
signoff/reiquad.toml took 94 minutes of it and signoff/tile.toml about 3. A second fresh-clone run, of 052f016 (the
same design with its documents brought up to date), took 5740 s (95.7 minutes) the same day, with the same figures
and verdicts. A third, of 7e83420 (the same design, with the input timing stated below the port table), cloned
outside the work area so that signoff found no lock to compare, took 6467 s (107.8 minutes) on 2026-12-25, with the
same figures and verdicts; its array runs took 48 to 50 minutes each and array_distinct 25, from about 79 minutes
in, so CI's margin to its 120 minutes was 12 minutes. A fourth, of 19229ec (the same design), cloned beside the
project so that signoff compared the lock (PASS in both configurations), took 6226 s (103.8 minutes) the same day,
with the same figures and verdicts; its first eight array runs took 52 to 54 minutes, the fs_hot pair 43 to 44 and
array_distinct 22, from about 80 minutes in.

The array runs come first, in row order. In the run of 43debf2 eight of them had a core each and took 43 to 45
minutes, and the last two (fs_hot) started when those ended, beside the short benches, and ended about 89 minutes
in. array_distinct, whose row is the project's and so comes after the locked rows, started after the short benches,
at about 72 minutes, and took 23 minutes. An array run with mismatch on a fully loaded machine takes 43 to 54 CPU
minutes (the CI runs of 43debf2, 7e83420 and 19229ec), against 32 alone without mismatch (RV4 in the design review),
so ten of them are two waves on 8 cores. On 2 cores CI would exceed its 120 minutes, which stays a known limit
(array_cpu in signoff/pending).

## Use

A new user needs:
- the sign-off tool `signoff` (it is on the project's machines), which is the project's sign-off. Only a last line
  of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that some row still stands in
  signoff/pending;
- ngspice, Yosys, GNU make and Python 3 with gdstk, klayout, matplotlib and pytest
  (`.ci/run` installs the Python packages and make);
- PDK_ROOT pointing at the folder that holds ihp-sg13g2.

The two main targets:
- `make sim` runs the main job: the whole macro, with eight extracted tiles, writing and reading the checkerboard
  and its inverse at tt. It is one transient of about 35 CPU minutes that prints nothing until it ends, and then
  prints the judged figures (bit errors, missing Q edges, CLK to Q, the smallest split at SE and the unselected
  word-line peak).
- `make test` runs what CI runs: the project's own tests, then `signoff run` on every configuration in signoff/
  with as many simulations as cores, and prints signoff/pending.

`make sim` builds the control netlist (Yosys onto the kit's cells), the tile's GDS and the array decks first;
`make test` builds the tile's one-file schematic too. `python3 sizing/sweep.py` writes the
gm/ID and delay tables that the size comments cite. `make layout` (`python3 layout/tile.py`) draws the cell, its
four by two array and the tile into build/layout/, and `make doc/layout.png` redraws the tile's picture.
`python3 layout/column_io.py` and `python3 layout/sense_amp.py` write the two periphery blocks alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the tile, slice and macro tops |
| rtl, synth | the control logic and its mapping onto the kit's standard cells |
| benches | ngspice decks and the scripts that generate or judge them |
| sizing | gm/ID and delay sweeps and their tables |
| layout | the gdstk scripts of the cell, its array, the column periphery, the sense amplifier and the tile, and the picture script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the project's own measurement and generation code |
| doc | design review, design failures, layout picture |
