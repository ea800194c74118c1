# Design failures

Each note gives what failed, why, and what we changed. Figures name the run that made them.

## The write did not complete with the rail returning after the word line

With the first cell (N2 and N4 at 0.60/0.13 um, P3 and P4 at 0.15/0.40 um), a write of 0 over a stored 1 at
ss_cold failed for every collapsed rail level from 0.45 to 1.08 V when vddc returned after the word line fell,
as the plan had it. A, B, C and D were driven from a hand deck with PWL rail and word line (one cell, BL at 0,
BLB at VDD).

- Cause: while A falls, C floats (N2 turns off and P3 is off) and is coupled down to about -0.3 V through the
  overlap of N2 and P4 and the falling rail. P4 is then fully on, so D stays at the rail, and once the word line
  releases the cell the old state wins the race when the rail comes back.
- Fix: the rail now returns while the word line is still high and the drivers still hold A low. With the rail
  up, P3 raises C against nothing, P4 turns off and the write completes. The assist (wa) follows CLK, and in a
  write the timer holds the word line one delay chain longer (two sg13g2_dlygate4sd3_1). N2 and N4 were widened
  and P3 and P4 lengthened to 1 um, after which the write completed at ss_cold for rail levels up to 0.55 V with
  the rail back 0.3 ns before the word line fell in that hand deck.
- Correction: in the macro the rail did not come back first. The review of the first cut found it at 95% of VDD
  0.12 to 0.58 ns after the word line fell at every corner (single writes, 16 cells on the rail), and every write
  still completed. With P1 and P2 now on VDD the cell completes its flip through P2 once D falls, so the write no
  longer leans on the rail's return.

## The 0-to-1 critical charge was at the 6T cell's

The first seu runs gave qcrit_ratio of 0.90 at ss_cold and 1.04 at tt (`signoff sim signoff/reiquad.toml seu`,
N2 and N4 at 1.0/0.13 um), against the specification's 1.5.

- Cause: node A flips once N3 pulls B down, exactly as the 6T cell's node does, and N1 has the 6T cell's width by
  the definition of the comparison. Wider P1 and P2 (0.5 um) moved the ratio to 1.06 only and let a 10 times
  1-to-0 strike flip C and D. A shorter P3 and P4 did not move it.
- Fix: the charge needed is mostly that of A and B, whose capacitance is the gates of N2 and N4. At 4.0/0.40 um
  (W/L 10, so the write pull is kept) the ratio is 1.97 at ss_cold and 2.07 to 2.30 elsewhere
  (`signoff sim signoff/reiquad.toml seu --corner C`, every corner).

## The whole-macro run costs about twice its CPU budget

A 16-cycle run of the macro at tt took 200 s of CPU (7,969 Newton iterations over 1,564 time points, 80% of it in
device evaluation), which scales to about 27 minutes for the 130 cycles of array_rw, against 15.

- Cause: about 3,900 PSP devices, each evaluated in every iteration whether it switches or not (4 to 5 us per
  device and iteration), and about 100 time points a cycle.
- Attempts, all on the same 16-cycle run: reltol 1e-3 and trtol 20 in place of the cell benches' 1e-4 (kept,
  half the iterations of 1e-4); reltol 2e-3 (17% less CPU, but the split at SE moved by 50 mV); trtol 50 (10% less,
  split moved by 90 mV); trapezoidal integration (no gain); abstol 1e-10 and vntol 1e-5 (no gain). The circuit
  and the pattern are unchanged. The budget stays open in signoff/pending with the measured figure.
- Later, with the power-up start and trtol back at 7 (see below), one run with mismatch took about 40 CPU minutes
  at tt and at ss_cold in the CI run, whose ten array runs alone fill eight cores for 40 minutes and two more for
  another 40. CI now runs a quarter more simulations than cores so that all ten start together.

## The array run failed to start at sf_cold and stopped at fs_hot

With mismatch, the whole-macro deck found no operating point at sf_cold (gmin and source stepping and the
transient fallback all failed), and one fs_hot sample stopped at 400 ns with "timestep too small" on the select
line (`signoff sim signoff/reiquad.toml array_rw --corner tt,ss_cold,ff_hot,sf_cold,fs_hot`).

- Cause: 256 bistable cells and 15 latches give the operating point many solutions to wander between, and the
  run used trtol 20, which let the step grow into regions where Newton did not converge.
- Fix: the supply ramps from zero in 1 ns and the run starts with uic, a power-up in which the reset cycle sets
  the latches and the writes set the cells. trtol is back at its default of 7, which costs about 20% more CPU.
  These runs were not repeated to the end before CI; the CI run is the first whole run of the changed deck.

## The write margin bench finds no figure at ff_hot with mismatch

`signoff sim signoff/reiquad.toml write_margin --corner ff_hot --samples 4` stopped in every sample because a
bit line at VDD already "wrote" the cell.

- Cause: with both bit lines at VDD and the word line high, the rail collapses to about 0.6 V even at 1.32 V,
  because the assist's floor is a diode to ground, not VDD - Vtn as planned. At that rail the cell is a weak latch
  under read disturb, and mismatch alone decides where it lands. In the macro this state does not arise (the
  written column always has one line driven low, and a half-selected column keeps its rail), but it shows that the
  floor is lower than it needs to be at the fast corner.
- Fix: the bench now drives the bit lines with the column's own write driver through the mux, so one line is
  always driven low as in the macro, and where even a low level at the supply writes the cell it prints the
  supply with wm_at_supply = 1. P1 and P2 moved to VDD (see below), so a cell on the collapsed rail keeps A and B
  at full swing. The worst of 30 samples is now 248 mV at sf_cold and 520 mV at ff_hot (see the README).

## The sense amplifier offset is over its limit

`signoff sim signoff/reiquad.toml sa_offset --corner C --samples 30` gave a sigma of 12.0 mV at tt, 16.05 at
ff_hot and 12.25 at fs_hot, against 10 mV, with a mean near 11 mV at every corner.

- Cause: three effects. The SR NAND latch sits directly on the StrongARM outputs and loads them by the state it
  holds, so the threshold moves with the last decision (54 mV at tt, 105 mV at ff_hot, taken as the difference of
  the thresholds after a positive and a negative preset). The idle write driver hangs its data-gated stack node on
  DL or on DLB depending on WD, which gives about 12 mV of systematic offset at tt without mismatch. At ff_hot the
  latch pair's own offset is hardly divided by the input pair's gain, as the design review's DR6 warned.
- Fix: the write driver's enable devices now sit next to DL and DLB, which took the systematic offset at tt from
  about +12 to -2 mV (`signoff sim signoff/tile.toml sa_offset --corner tt --samples 0`). Inverters now isolate the
  latch outputs from the SR latch, and the memory and the write-data shift are under 0.75 mV in every sample.
- The sigma then needed a new amplifier. Attempts, each 30 samples at ff_hot in the reworked bench (DL and DLB
  floating on the bit lines through the mux, four states):
  - A double tail with NMOS switches on the integrating nodes gave 17.2 mV over the 26 samples that landed inside
    the search's range. The switches release only at Vtn, when the input pair is deep in triode and has no gain.
  - An input stage integrating onto two nodes that feed the PMOS inputs of a second StrongARM, input pair
    4.00/0.30 um and latch NMOS 1.00/0.20 um: 9.02 mV, worst-state threshold 7.44 mV on average.
  - The same with the input pair at 6.00/0.40 um and the latch NMOS at 1.50/0.40 um: 6.90 mV at ff_hot and 7.70 at
    fs_hot, the worst corner. The row is met at every corner. With mismatch on one pair alone at ff_hot the shares
    were 4.33 mV (input pair), 2.88 (latch NMOS), 4.84 (latch stage PMOS inputs) and 2.55 (latch PMOS), so the
    latch stage's PMOS inputs are the next to grow.
- The mean of the worst-state threshold was then 5.60 mV at ff_hot and 6.12 at fs_hot against the plan's 5 mV.
  With mismatch on one pair alone at fs_hot the shares were 4.15 mV (input pair), 2.73 (latch NMOS), 6.36 (latch
  stage PMOS inputs), 2.95 (latch PMOS) and 1.13 (the rest). A 10 mV offset put on one device in a nominal run
  showed why: the latch stage's PMOS inputs reached the input only with a gain of 0.46 at fs_hot, since the
  4.00/0.30 um devices turned on after the input pair had left saturation.
- Attempts on that row, 30 samples each: an input pair of 12.00/0.40 or 6.00/0.80 um left the latch short of a
  full swing at fs_hot; a tail of 1.00/0.50 um lowered every latch gain; latch-stage PMOS inputs of 8.00 um wide
  at 0.30, 0.20 and 0.15 um raised their gain only to about 0.7. Width, not length, raised it.
- Fix: the latch stage's PMOS inputs are 12.00/0.15 um (gain 0.89 at fs_hot). The threshold in use is now 3.83 mV
  at tt, 4.32 at ff_hot and 3.85 at fs_hot, and the sigma 4.60, 5.26 and 4.90 mV (run W2 of the README).
  The gate on fn and fp grew by half, and SE to Q at tt fell by 0.04 ns.

## Power is twice its limit

`signoff sim signoff/reiquad.toml power --corner tt` gave 0.422 mW (4.22 pJ a cycle) against 0.2 mW.

- Cause: the io block draws 2.07 pJ a cycle, of which about 0.9 pJ recharges the eight collapsed column rails
  after each write. Each rail carries the high nodes of 16 cells, whose large N2 and N4 gates follow it. The timer
  draws 0.89 pJ and the latches 0.62 pJ. The split at SE is also about 450 mV, twice what sensing needs, so the
  bit lines swing further than planned.
- Second attempt: P1 and P2 off the rail, so that it carries only the C and D nodes, and precharge held off until
  WDEN has fallen. `signoff sim signoff/reiquad.toml power --corner tt` then gave 0.433 mW (4.33 pJ a cycle): io
  1.28 pJ, timer 0.94, sense amplifiers 0.72 (the new amplifier's larger pairs), latches 0.62, cells 0.60 (the
  cells' own supply now restores A and B) and decoder 0.16. The io share fell by 0.8 pJ, and the rest took it back.
- Third attempt: SE at about 220 mV of split in place of 620 (see the split note below). Power rose to 0.439 mW:
  io fell by 0.064 pJ, and the sense amplifiers drew 0.111 pJ more, since the latch now resolves from a smaller
  input (`signoff sim signoff/reiquad.toml power --corner tt`).
- Next: a word line split by A[0], so that no column is half selected, and a look at the amplifier's energy in a
  decision. The row stays in signoff/pending.

## The split at SE is far above the plan's window

read_split gave 436 mV at ss_cold and 544 mV at tt (`signoff sim signoff/reiquad.toml read_split --corner C`),
against the plan's 150 to 350 mV at tt. The row's limit is met with a wide margin, but the bit lines swing further
than sensing needs and the word line stays up longer.

- Cause: word line to SE is 0.36 ns at tt against the plan's 0.2 ns. The skewed detector on the replica data line
  switches only near 0.3 V, the buf_8 after it adds about 0.1 ns, and four replica cells discharge a copy of the
  whole sensed load.
- Fix: all sixteen cells of the replica column now read, the detector watches the replica bit line instead of
  the data line behind the mux (the mux limits sixteen cells' current), and in a read the word line comes off
  from the detector, ahead of the SE buffer. The split at SE is now 203 to 230 mV over the five corners, and word
  line to SE 0.19 ns at tt (`signoff sim signoff/reiquad.toml read_split --corner C`). Eight replica cells on
  the bit line still gave 340 mV at tt.
## The replica timer has no operating point at ss_cold

Alone, and in benches that hold it, replica_timer's operating point fails at ss_cold: the direct Newton start gives
NaN, and gmin and source stepping then fail. It converges at ss and 25 C and at every other process at -40 C.

- Cause: not found. The delay gates and the dummy rows start from an undefined state.
- Workaround in the benches: the write margin bench sets .nodeset on the delay chain and wlen; the array, power and
  leakage benches start with uic. `option noopiter` also passed in a hand run.

## KLU stalled the power and leakage runs

With `.options klu`, the power deck stopped at 47.9 ns with "timestep too small" on the clock buffer after 1718 s
of CPU (tt), and again ran past 494 s with the default trtol, against 276 s to the end without KLU. The leakage
deck had not finished after 684 s, against 31 s without it. The same option gave 17% less CPU with identical
figures on read_split (87 s against 105 s, tt), the same figures on snm, and a clean array run at tt (0 bit errors,
32 CPU minutes, `signoff sim signoff/reiquad.toml array_rw --corner tt --samples 0`).

- Cause: not found. Only these two decks carry the 0 V sources that split the supply current by block, and that
  was not tested as the cause.
- Fix: power and leakage stay on the default solver, each with a comment that says why; every other transient
  bench uses KLU.

## The write margin fell under its limit with P1 and P2 on VDD

With P1 and P2 moved from the rail to VDD (0.15/0.40 um) and N5 at 0.33/0.13 um, write_margin gave 196 mV for the
worst of 30 samples at sf_cold (`signoff sim signoff/reiquad.toml write_margin --corner sf_cold --samples 30`).

- Cause: near threshold N5 barely pulls A below P1, which now runs at full strength from VDD, and the driver and
  mux add about 60 mV on the low side. The rail does not set this margin: with the rail held at 0 V it stayed at
  232 mV without mismatch.
- Fix: N5 and N6 at 0.30/0.30 um, which pull A down harder near threshold, and P1 and P2 at 0.15/0.35 um. The worst
  of 30 samples is 248 mV at sf_cold. The read current fell only from 77 to 69 uA at tt.

## Extra gate capacitance on A and B lowered the critical charge

MOS capacitors added on A and B took qcrit_ratio at ss_cold from 1.36 to 1.08, and every other size of N2 and N4
lowered it too (1.34 at 2.0/0.40 um, 1.47 at 3.0/0.30, 1.42 at 6.0/0.60, against 1.58 at 4.0/0.40, seu bench at
ss_cold with P1 and P2 at 0.15/0.40).

- Cause: a 0-to-1 strike on A is lost only once N3 pulls B low, and P2 must hold B up against it. Capacitance
  slows A, and it also slows B's recovery.
- Fix: N2 and N4 stay at 4.0/0.40 um, and P1 and P2 were shortened to 0.35 um, which gives 1.69 at ss_cold.


## The drawn cell's first DRC and LVS runs

The first layout of the quatro10t cell (layout/tile.py) failed the kit's KLayout DRC deck on poly pads too close
(Gat.b, 0.10 to 0.12 um against 0.18), via pads too close to Metal1 wires (M1.b), a 0.02 um Metal2 notch (M2.b) and
Metal1 pads under the minimum area (M1.d). In the four by two array, signoff's LVS then refused the vdd rail of each
row and the cell's top vss rail, which reached their nets only through the well or the substrate.

- Cause: pads placed at the drawn device pitch, and rails that abut only by their ties.
- Fix: pads moved apart and narrowed, the notch filled, a Metal2 vdd strap and a Metal3 vss strap joining the rails
  by metal. Both the cell and the array now show zero DRC errors and match in LVS (scratch configurations, outside
  CI). KLayout's own LVS reader counts the `$` comments of cells/quatro10t.sp as pins and does not read X lines as
  devices, so its run takes a copy with both rewritten; Magic and netgen read the file as it is.

## A zero-width device stopped the simulator

With sixteen replica cells the device that stood for the idle access drains was first left at w=0, and ngspice
crashed during gmin stepping (read_split, tt). The device is removed now, not set to zero.

## The wire estimates were a quarter of the drawn lengths

Every bench carried wire loads from the plan's first estimate: 45 um of bit line (9 fF), 40 um of word line and of
column rail (8 fF each). The drawn cell is 3.90 by 11.35 um, so a column of 16 rows is 175 um long and a word line
of 16 cells 62 um. `signoff extract` of the drawn four by two array (layout/tile.py, against a schematic of eight
cells, run X1 of the README) gave 3.2 fF a row on bl, 1.9 fF on blb, 2.2 fF on the column rail and 1.0 fF a cell on
the word line.

- Cause: the estimates were written before the cell was drawn, for a cell about a quarter as tall.
- Fix: the macro, the replica timer and the benches now carry those figures for 16 rows (51 fF on bl, 31 fF on blb,
  35 fF on the rail, 16 fF on each word line); sa_offset carries the 12 rows above the tile, since its tile is to be
  the extracted one. bl carries more than blb because the cell's Metal2 vdd strap runs 0.25 um beside it. That
  imbalance stays, and the split is taken as the smaller of the two directions.
- With the replica unchanged the split at SE fell to 146 mV at tt, under the plan's 150 to 250 mV window. Twelve
  replica cells in place of sixteen, with the other four rows' access drains left on RBL, bring it to 167 mV at tt
  and 150 to 169 mV over the five corners (run W1). Power rose from 0.439 to 0.531 mW at tt (run W4), mostly in
  the io block (1.79 pJ a cycle against 1.22), and an array run now takes about 35 minutes at tt against 30. CI on a fresh clone took 83 minutes on 8 cores
  against the plan's 80 (61 before), and array_cpu stays in signoff/pending.

## The sense amplifier's layout was not finished at the first attempt

The column periphery (layout/column_io.py, 7.80 by 15.20 um) is drawn, with zero DRC errors and an LVS match in a
scratch configuration outside CI. The sense amplifier's layout was begun with every device placed and both pairs
interdigitated with dummies, but its latch stage was not wired in the time (LVS found 56 nets against the
schematic's 21), so it is not committed, and the tile stays undrawn in signoff/tile.toml.

- Cause: 7.80 um of width for about 60 um of gate width in the column periphery took most of the time in its
  floorplan (buses on two layers, device strips under the bit lines). Along the way the column's two NWells were
  joined only through a label, which LVS reads as an open port, and are now tied by a Metal2 strap. In the sense
  amplifier, one A B B A diffusion per pair would give fn 1.7 times fp's drain area, so each pair is two mirrored
  diffusions.
- Fix: layout/sense_amp.py draws it anew in 7.80 by 26.65 um, with the kit's inverters, NAND latch and Q buffer in
  two rows at the bottom (placed from the kit's GDS without their labels) and every pair in one diffusion between
  source heads. It has zero DRC errors and matches in LVS, alone and in the tile (signoff/tile.toml, in CI).

## The drawn sense amplifier had an 11.5 mV systematic offset

The first drawn amplifier passed DRC and LVS, and its extraction in the tile gave a systematic offset of 11.5 mV
at tt without mismatch (threshold in use 12.25 mV, `signoff sim signoff/tile.toml sa_offset --corner tt --samples
0`). The row on the threshold in use allows a mean of 5 mV over the samples, and the sigma alone takes about 4.

- Cause: unequal wiring on the amplifier's internal pairs. Extracted, fn carried 4.52 fF and fp 3.19, y1 3.13 and
  y2 2.74, outp 3.35 and outn 2.98. Capacitors added one at a time to a copy of the extracted netlist showed about
  5 mV of offset per fF on fn or fp and 4 mV per fF on y1, y2, outp or outn. Both pairs were A B B A, which put
  fn on the outer fingers and fp on the inner ones. Their routes then differ in shape, and fn's also ran down the
  left edge beside the vss strap.
- Fix: both pairs are now A B A B, so that the two halves are mirror images with fn and fp exchanged. Each route is
  drawn as the mirror image of its partner's: fn down the left edge and fp down the right, y1 and y2 leaving their
  buses from the same level, the gates of XP3 and XP4 contacted below them on wires of equal length. The input
  gate buses moved to Metal3, clear of the drain buses, where fp had coupled 0.46 fF to dlb against fn's 0.19 to
  dl. The vss strap moved to Metal4. Extracted, fn now carries 3.50 fF and fp 3.62, y1 and y2 2.92 each, outp 3.21
  and outn 3.20. The systematic offset at tt is -0.25 mV. At ff_hot, 30 samples, the tile's sigma is 4.86 mV (run
  E5) and the threshold in use 3.97 mV (run E6).
- Left as drawn: the eight input fingers fill the slice, so the input pair has no end dummies. A and B each have
  one end finger, so an edge effect moves both alike. The plan asked for dummies.

## The read split bench lost its read current

read_split integrated the current of the access devices N5 and N6 of the measured cell to print a read current.
On the extracted tile the run stopped with no figure, because the netlist is flat and its devices are named X0,
X1 and so on in the order of extraction.

- Fix: the probe and the two read-current figures are gone from read_split, since no row judged them. The Python
  model will take the cell current from its own block runs on the cell's schematic.

## The array runs on the extracted tile passed CI's time-out

With the tile listed in signoff/reiquad.toml with its layout, every macro bench simulated eight extracted tiles.
One array run at tt alone was correct (0 bit errors, CLK to Q 1.32 ns, run E1) and took about 40 CPU minutes
against 35 on the schematic tile. In a fresh-clone CI of that commit, 7 of the 10 array_rw runs had not finished
after their 90 minutes, and the run failed after 94 minutes.

- Cause: the extraction adds every wire capacitor of eight tiles to a run that already took most of CI. The eleven
  array-class runs started together on 8 cores with the short benches, and a scratch array run of ours shared the
  cores for its first hour.
- Fix, for now: the macro's benches went back to the schematic tile with its wire estimates, which CI had passed,
  and the tile's DRC, LVS, extraction and row stay in CI through signoff/tile.toml. The extracted tile returns to
  the array once the array runs are cheaper (array_cpu and tile_in_array in the pending list).
- A second attempt, which this state of the project does not hold until a CI passes with it: the extracted tile
  in the macro's benches, with steps of up to 1 ns in the array deck (5% less CPU), the write chain of the timer,
  end stripes on the input pair and the logic benches. Alone, an array run at ss_cold without mismatch took 32 CPU
  minutes (`signoff sim signoff/reiquad.toml array_rw --corner ss_cold --samples 0 -j 1`, 2026-12-24). In the
  fresh-clone CI of that state (commit 8b39e26, 2026-12-24, twenty runs on 8 cores), 9 of the 10 array_rw runs
  passed their 90 minutes after about 48 CPU minutes each; the tenth and array_distinct finished with 0 bit
  errors, and every other check passed or was pending. Sharing the cores explains about 12% of it: the first
  200 ns of the tt array deck, run by hand with ngspice as 12 and then 20 copies on the 8 cores, took 334 s and
  375 s of CPU a copy. The rest, from mismatch or from the write chain, is not measured yet.
- Resolved: paired runs at tt without mismatch took the same CPU on the extracted and the schematic tile (RV4 in
  the design review), so the extraction was never the cause; the schedule was. The extracted tile is back in the
  macro's benches, and `make test` runs `signoff run -j` with the number of cores, so that every array run has a
  core of its own. The fresh-clone CI then passed in 98.5 minutes (see the note below and the README).


## The in-use threshold was taken behind the bench's switches

sa_offset found the threshold as the level of the sources behind its two PMOS switches, and the row on the
threshold in use passed at every corner with 3.2 to 4.3 mV (run W2). The switches open onto bit lines of 43 and
28 fF and move v(DL) - v(DLB) by about -9 mV before SE rises, so the figure was the bench's, not the amplifier's.

- Fix: the bench now takes v(DL) - v(DLB) at the amplifier's inputs when SE crosses half the supply, in the two
  trials that bracket each decision, and the tile's configuration judges the same threshold on the extracted tile.
- Result: -10.7 mV at tt without mismatch on the extracted tile (run S1), and a worst-state threshold of 7.9 to
  13.0 mV over the five corners with two samples each (run S3), against a mean of 5 mV. In CI the mean of the
  worst state over 30 samples is 9.7 to 11.7 mV over the corners, and 10.8 mV on the tile's own row. The row is
  unmet and listed, and the sigma (3.6 to 4.6 mV) still meets its own.
- Cause: mostly the unequal bit lines. The amplifier's kickback divides unequally between BL at 3.2 fF a row and
  BLB at 1.9 fF. With the bench's BLB load raised until BL and BLB carry the same total, the threshold at tt is
  -3.2 mV (run S2). The cell's redraw for the split word line gives both lines equal wiring.

## CI on a fresh clone took 98.5 minutes against the plan's 90 to 95

With the extracted tile in the array and `signoff run -j 8` on 8 cores, the fresh-clone `.ci/run` of commit
43debf2 took 5910 s on 2026-12-24 and passed (see the README's CI section). No run shared its core, and no run
passed its time-out.

- Cause: an array run with mismatch took 43 to 45 minutes with all eight cores busy, against the plan's 36 to 40.
  The ten array runs are two waves on 8 cores, and array_distinct, whose row is the project's and so comes after
  every locked row, started only at 72 minutes, when the short benches had run, and ended at 95.
- Not mended: CI stays under its 120 minutes on 8 cores. The plan's measures for the array's CPU (array_cpu in
  signoff/pending) and the power redesign, which removes the rail dip and its gates, are the next chances to cut
  it.
- Later: a fresh-clone `.ci/run` of 7e83420, the same design, took 6467 s (107.8 minutes) on 2026-12-25 and passed
  with the same figures. Its array runs took 48 to 50 minutes each with all eight cores busy, and array_distinct
  started at about 79 minutes, so the same work varies by 12 minutes between runs and left 12 minutes of margin.
  One of 19229ec, the same design, took 6226 s (103.8 minutes) the same day, with its first eight array runs
  at 52 to 54 minutes each.
