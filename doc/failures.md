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
  the rail back 0.3 ns before the word line fell.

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
- Fix: not made yet. A floor that follows VDD - Vtn, or a shorter collapse, is the next step; the row stays in
  signoff/pending.

## The sense amplifier offset is over its limit

`signoff sim signoff/reiquad.toml sa_offset --corner C --samples 30` gave a sigma of 12.0 mV at tt, 16.05 at
ff_hot and 12.25 at fs_hot, against 10 mV, with a mean near 11 mV at every corner.

- Cause: three effects. The SR NAND latch sits directly on the StrongARM outputs and loads them by the state it
  holds, so the threshold moves with the last decision (54 mV at tt, 105 mV at ff_hot, taken as the difference of
  the thresholds after a positive and a negative preset). The idle write driver hangs its data-gated stack node on
  DL or on DLB depending on WD, which gives about 12 mV of systematic offset at tt without mismatch. At ff_hot the
  latch pair's own offset is hardly divided by the input pair's gain, as the design review's DR6 warned.
- Fix: not made yet. Inverters between the StrongARM and a NOR latch took the memory to 0.2 mV in a hand test, and
  the write driver's enable devices belong next to DL and DLB so that an idle driver loads both lines alike. The
  row stays in signoff/pending.

## Power is twice its limit

`signoff sim signoff/reiquad.toml power --corner tt` gave 0.422 mW (4.22 pJ a cycle) against 0.2 mW.

- Cause: the io block draws 2.07 pJ a cycle, of which about 0.9 pJ recharges the eight collapsed column rails
  after each write. Each rail carries the high nodes of 16 cells, whose large N2 and N4 gates follow it. The timer
  draws 0.89 pJ and the latches 0.62 pJ. The split at SE is also about 450 mV, twice what sensing needs, so the
  bit lines swing further than planned.
- Fix: not made yet. A rail split by row group, a higher floor, an earlier SE (more replica cells) and a lighter timer
  are the candidates; the row stays in signoff/pending.

## The split at SE is far above the plan's window

read_split gave 436 mV at ss_cold and 544 mV at tt (`signoff sim signoff/reiquad.toml read_split --corner C`),
against the plan's 150 to 350 mV at tt. The row's limit is met with a wide margin, but the bit lines swing further
than sensing needs and the word line stays up longer.

- Cause: word line to SE is 0.36 ns at tt against the plan's 0.2 ns. The skewed detector on the replica data line
  switches only near 0.3 V, the buf_8 after it adds about 0.1 ns, and four replica cells discharge a copy of the
  whole sensed load.
- Fix: not made yet. More replica cells or a detector that trips higher would bring SE forward.

## The replica timer has no operating point at ss_cold

Alone, and in benches that hold it, replica_timer's operating point fails at ss_cold: the direct Newton start gives
NaN, and gmin and source stepping then fail. It converges at ss and 25 C and at every other process at -40 C.

- Cause: not found. The delay gates and the dummy rows start from an undefined state.
- Workaround in the benches: the write margin bench sets .nodeset on the delay chain and wlen; the array, power and
  leakage benches start with uic. `option noopiter` also passed in a hand run.
