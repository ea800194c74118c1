# reiquad

reiquad is a soft-error-tolerant SRAM macro of 32 words by 8 bits for the packet buffers of an optical-link switch
on IHP SG13G2. Its 256 bits are Quatro-10T quad-node cells, which read differentially and recover from a 1-to-0
strike at any single node. Every device is an sg13_lv transistor, the macro runs at 100 MHz from one supply of
1.08 to 1.32 V over -40 to 85 C, and nothing is trimmed.

The cells' PMOS sources sit on a rail per column (vddc). In a write the selected columns' rails collapse to about
Vtn while CLK is high and come back while the word line still holds the cell, which is what lets B, raised only
to VDD - Vtn through its access device, pull D down at 1.08 V and -40 C.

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
 | wl_driver x16 | WLEN     | replica column|  | sense_amp x 8: StrongARM, SR latch|
 +---------------+  PRE_N SE WDEN WA DWL    |  +-----------+-----------------------+
                            +---------------+              v Q[7:0]
```

| Port | Direction | Width | Description |
|---|---|---|---|
| CLK | in | 1 | an access runs while CLK is high |
| RST_N | in | 1 | asynchronous reset of the input latches, active low |
| EN | in | 1 | access enable, set up before CLK rises |
| WE | in | 1 | 1 writes, 0 reads |
| A | in | 5 | word address: A[0] picks the column of each slice, A[4:1] the row |
| D | in | 8 | write data |
| Q | out | 8 | read data, held through writes and idle cycles until the next read |
| VDD, VSS | supply | | one macro supply |

## Results

Figures are from the schematic with estimated wire loads (no block is drawn yet). Each names the run that made it.
CPU is one run of the bench at one corner on this machine.

| Row | Limit | Worst so far | Where | Source | Run | CPU of one run | Status |
|---|---|---|---|---|---|---|---|
| rw_typical | 0 bit errors | 0 | tt, 2 samples | schematic | CI | 40 min (tt, mismatch) | met |
| rw_corners | 0 bit errors | 0 | every corner, 2 samples each | schematic, tile not extracted | CI | 40 min (ss_cold) | met on the schematic |
| clk_to_q | at most 5 ns | 1.80 ns | ss_cold sample 2 | schematic | CI | shared with rw_corners | met |
| wl_unselected_peak | at most 108 mV | 100.9 mV, mostly the power-up ramp | ss_cold sample 2 | schematic | CI | shared with rw_corners | met |
| rw_distinct | 0 bit errors | in CI | tt | schematic | CI | about 20 min (tt) | in CI |
| read_snm | at least 100 mV | 117.9 mV | ff_hot, 30 samples | schematic | CI | 2.6 s (tt) | met |
| write_margin | at least 200 mV | 282.7 mV; no figure at ff_hot with mismatch | ss_cold, 30 samples | schematic | CI | about 60 s (ss_cold) | open |
| sa_offset_sigma | at most 10 mV | 16.05 mV | ff_hot, 30 samples | schematic | S5 | 28 s (tt) | open |
| bitline_split | at least 20 mV | 436 mV | ss_cold | schematic | S6 | 2 min (tt) | met |
| sense margin (goal) | at least 20 mV | 340 mV | 436 - 6 x 16.05 | schematic | S5, S6 | | met |
| qcrit_ratio | at least 1.5 | 1.97 | ss_cold | schematic | S7 | 35 s (tt, 78 runs) | met |
| strike_10x | 0 flips | 0 | every corner | schematic | S7 | shared with qcrit_ratio | met |
| qcrit_collapsed | at least 1.5 | 0.73 | ff_hot, rail at 0.45 V | schematic | S7 | shared with qcrit_ratio | open |
| power | at most 0.2 mW | 0.422 mW | tt | schematic | S8 | 4.5 min (tt) | open |
| retention_leakage (stretch) | at most 3 nA a bit | 77.5 nA | ff_hot | schematic | S9 | 30 s (ff_hot) | unmet, stretch |
| model_split | at most 10% | | | model | | | not built |
| model_read_fail (stretch) | below 1e-9 | | | model | | | not built |
| logic_bench, logic_reset | 0 | | | | | | not built |
| route_violations, setup_slack, hold_slack | 0, 0 ns, 0 ns | | | | | | not built |

Runs:

- CI: the CI run of this landing (`make test` in a fresh clone), whose array runs gave the figures above. A plain
  array run at tt without mismatch (`signoff sim signoff/reiquad.toml array_rw --corner tt --samples 0`, with
  trtol 20 then) took 28 CPU minutes, with 0 errors and 1.13 ns from clock to Q.
- S4: `signoff sim signoff/reiquad.toml write_margin --corner C --samples 30` at ss_cold and sf_cold (284.8 mV
  worst there), and `--samples 4` at ff_hot. The bench now bisects to 8 mV.
- S5: `signoff sim signoff/reiquad.toml sa_offset --corner C --samples 30` at every corner (12.0 mV at tt).
- S6: `signoff sim signoff/reiquad.toml read_split --corner C` at every corner (544 mV at tt).
- S7: `signoff sim signoff/reiquad.toml seu --corner tt,ss_cold,ff_hot,sf_cold,fs_hot`.
- S8: `signoff sim signoff/reiquad.toml power --corner tt`.
- S9: `signoff sim signoff/reiquad.toml leakage --corner ff_hot` (2.14 nA a bit at tt).

The word line peak is taken over the whole run, power-up ramp included; outside the ramp it was 19 to 25 mV in the
earlier runs that started from an operating point. The array run's cost is over the plan's 15 CPU minutes and the
CI run over its 60 minutes; both stand in signoff/pending.

## Use

The sign-off tool `signoff` must be installed (it is on the project's machines). Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that some row still stands in
signoff/pending.

- `make sim` runs the main job: the whole macro writing and reading the checkerboard and its inverse at tt.
- `make test` runs what CI runs: the project's own tests, then `signoff run` on every configuration in signoff/,
  and prints signoff/pending.

Both build the control netlist (Yosys onto the kit's cells) and the array decks first. `python3 sizing/sweep.py`
writes the gm/ID and delay tables that the size comments cite.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the tile, slice and macro tops |
| rtl, synth | the control logic and its mapping onto the kit's standard cells |
| benches | ngspice decks and the scripts that generate or judge them |
| sizing | gm/ID and delay sweeps and their tables |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the project's own measurement and generation code |
| doc | design review, design failures |
