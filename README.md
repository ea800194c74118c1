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

RESULTS_TABLE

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
