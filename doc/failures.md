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
