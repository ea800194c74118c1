Sense amplifier offset, one tile with its bit lines driven
.include ../cells/tile.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY
VDD vdd 0 {vdd}

* BIT LINES
* Each line steps from its preset level to the tested one while SE is low. The search below rewrites
* both sources, and sets their common mode to that of a read at 100 mV of split, with one line still
* at VDD.
VBL0 bl0 0 pwl(0 {vdd} 1.7n {vdd} 1.8n {vdd})
VBLB0 blb0 0 pwl(0 {vdd} 1.7n {vdd} 1.8n {vdd})
VBL1 bl1 0 {vdd}
VBLB1 blb1 0 {vdd}

* CONTROLS: precharge and write driver off, word lines low, column 0 selected
* The idle write driver hangs a different stack node on DL and on DLB, chosen by WD. Without mismatch
* at tt the offset is +12 mV with WD low and -13 mV with WD high.
VPRE pre_n 0 {vdd}
VSEL0 sel0 0 {vdd}
VSEL1 sel1 0 0
VWDEN wden 0 0
VWD wd 0 0
VWA wa 0 0
VWL wl 0 0

* SENSE ENABLE, a preset decision, 1.9 ns of reset and the tested decision
* The decision is read 3 ns after SE rises. Near the threshold Q took more than 1.5 ns at ss_cold and
* fs_hot.
VSE se_s 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.5n {vdd} 1.6n 0 3.5n 0 3.6n {vdd})
xbse se se_s vdd 0 sg13g2_buf_8
XSE 0 se 0 0 sg13_lv_nmos w=14.00u l=0.13u mm_ok=0  $ tail gates of the other seven amplifiers
cse se 0 20f  $ estimate: 100 um across eight slices

* TILE
xt wl wl wl wl bl0 blb0 bl1 blb1 vddc0 vddc1 pre_n sel0 sel1 wden wd wa se q vdd vdd vdd 0 tile

* Q LOAD
xlq ql q vdd 0 sg13g2_inv_1
cq q 0 10f

.control
set num_threads=1
option noinit
save v(q) v(xt.xsa.outp) v(xt.xsa.outn) v(xt.xsa.x1) v(xt.xsa.x2)

let supply = @vdd[dc]
let common = supply - 0.05
let span = 0.2
let step = 1e-4
let failed = 0
let threshold = vector(2)
let worst_reset = 0
let lowest = 0
let decided = 0

* BISECTION AFTER EACH PRESET
* Offset is the mean of the thresholds found after a positive and after a negative preset decision.
* Their difference is what the latch remembers of the last decision.
let polarity = 0
while polarity < 2
  let preset = 0.25 * (1 - 2 * polarity)
  let low = -span
  let high = span
  while high - low > step
    let trial = (low + high) / 2
    let bl_preset = common + preset / 2
    let blb_preset = common - preset / 2
    let bl_trial = common + trial / 2
    let blb_trial = common - trial / 2
    alter @vbl0[pwl] = [ 0 $&bl_preset 1.7n $&bl_preset 1.8n $&bl_trial ]
    alter @vblb0[pwl] = [ 0 $&blb_preset 1.7n $&blb_preset 1.8n $&blb_trial ]
    tran 20p 6.5n
    let latch = v(xt.xsa.outp) - v(xt.xsa.outn)
    meas tran first_split find latch at=1.45n
    meas tran outp_reset find v(xt.xsa.outp) at=3.45n
    meas tran outn_reset find v(xt.xsa.outn) at=3.45n
    meas tran x1_reset find v(xt.xsa.x1) at=3.45n
    meas tran x2_reset find v(xt.xsa.x2) at=3.45n
    meas tran final_split find latch at=6.5n
    meas tran final_q find v(q) at=6.5n

    * CHECKS OF EACH DECISION
    * Every latch node must be back within 2% of VDD just before the tested decision, both decisions
    * must resolve, the preset one must follow its input, and Q must agree with the latch.
    let lowest = outp_reset
    if outn_reset lt lowest
      let lowest = outn_reset
    end
    if x1_reset lt lowest
      let lowest = x1_reset
    end
    if x2_reset lt lowest
      let lowest = x2_reset
    end
    if supply - lowest gt worst_reset
      let worst_reset = supply - lowest
    end
    if supply - lowest gt 0.02 * supply
      echo "error: the latch is not reset before the decision"
      let failed = 1
    end
    if abs(first_split) lt 0.5 * supply
      echo "error: the preset decision did not resolve"
      let failed = 1
    end
    if first_split * preset lt 0
      echo "error: the preset decision has the wrong sign"
      let failed = 1
    end
    if abs(final_split) lt 0.5 * supply
      echo "error: the decision did not resolve"
      let failed = 1
    end
    let decided = final_q gt 0.5 * supply
    if decided ne (final_split gt 0)
      echo "error: Q disagrees with the latch"
      let failed = 1
    end
    destroy $curplot

    * HALVE THE BRACKET
    if decided
      let high = trial
    else
      let low = trial
    end
    if failed
      let high = low
    end
  end
  if (high gt span - step) + (low lt step - span)
    echo "error: the decision does not change within the range"
    let failed = 1
  end
  let threshold[polarity] = (low + high) / 2
  let polarity = polarity + 1
end

* RESULTS
if failed = 0
  let offset_mv = 500 * (threshold[0] + threshold[1])
  let memory_mv = 1000 * (threshold[1] - threshold[0])
  let reset_mv = 1000 * worst_reset
  echo "offset_mv = $&offset_mv"
  echo "memory_mv = $&memory_mv"
  echo "reset_shortfall_mv = $&reset_mv"
end
.endc
.end
