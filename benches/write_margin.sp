Quatro-10T write margin in a 100 MHz write, column rail assist
.include ../cells/quatro10t.sp
.include ../cells/column_io.sp
.include ../cells/wl_driver.sp
.include ../cells/replica_timer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* data is the value written over its complement. level is the written bit line's level.
.param data=0 level=0
.param bl_level={data * vdd + (1 - data) * level}
.param blb_level={(1 - data) * vdd + data * level}

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK THROUGH A KIT DRIVER
VCLK clk_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 4.9n 20n)
xbclk clk clk_s vdd 0 sg13g2_buf_2

* WRITE PHASES FROM THE MACRO TIMER
xtim clk 0 vdd wlen dwl se pre_n wden wa vdd 0 replica_timer
* Without these guesses the operating point fails at ss_cold and needs source stepping at sf_cold
* and fs_hot, which doubles the run time.
.nodeset v(xtim.clkd0)=0 v(xtim.clkd)=0 v(wlen)=0
XLE0 0 wlen 0 0 sg13_lv_nmos w=18.00u l=0.13u mm_ok=0  $ enable inputs of the 15 other row drivers, 1.20 um each
XLE1 vdd wlen vdd vdd sg13_lv_pmos w=9.00u l=0.13u mm_ok=0  $ their PMOS, 15 of 0.60 um
XLA0 0 wa 0 0 sg13_lv_nmos w=10.36u l=0.13u mm_ok=0  $ the 14 other rail assist NAND2 inputs, 0.74 um each
XLA1 vdd wa vdd vdd sg13_lv_pmos w=15.68u l=0.13u mm_ok=0  $ their PMOS, 14 of 1.12 um

* WORD LINE
xwl vdd vdd wlen wl vdd 0 wl_driver
XLW0 0 wl 0 0 sg13_lv_nmos w=9.00u l=0.13u mm_ok=0  $ access gates of the 15 other cells of the row, 30 of 0.30 um
cwl wl 0 8f  $ estimate: 40 um of word line

* WRITTEN BIT LINES
* The sources stand for the write driver and take the bit lines at CLK rise, as it does through the mux.
VBL bl 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {bl_level})
VBLB blb 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {blb_level})
cbl bl 0 9f  $ estimate: 45 um of bit line
cblb blb 0 9f

* COLUMN PERIPHERY
* Precharge and write driver off, column 0 selected, so only the rail assist acts.
xio bl blb vdd vdd vddc vddc1 dl dlb vdd vdd 0 0 0 wa vdd 0 column_io
cvddc vddc 0 8f  $ estimate: 40 um of rail
cvddc1 vddc1 0 8f
cdl dl 0 5f  $ estimate: data line across the slice
cdlb dlb 0 5f

* WRITTEN CELL
xdut bl blb wl vddc vdd 0 quatro10t
.ic v(xdut.a)={(1 - data) * vdd} v(xdut.b)={data * vdd} v(xdut.c)={data * vdd} v(xdut.d)={(1 - data) * vdd}

* OTHER CELLS OF THE COLUMN, word lines low
xrow1 bl blb 0 vddc vdd 0 quatro10t
xrow2 bl blb 0 vddc vdd 0 quatro10t
xrow3 bl blb 0 vddc vdd 0 quatro10t
xrow4 bl blb 0 vddc vdd 0 quatro10t
xrow5 bl blb 0 vddc vdd 0 quatro10t
xrow6 bl blb 0 vddc vdd 0 quatro10t
xrow7 bl blb 0 vddc vdd 0 quatro10t
xrow8 bl blb 0 vddc vdd 0 quatro10t
xrow9 bl blb 0 vddc vdd 0 quatro10t
xrow10 bl blb 0 vddc vdd 0 quatro10t
xrow11 bl blb 0 vddc vdd 0 quatro10t
xrow12 bl blb 0 vddc vdd 0 quatro10t
xrow13 bl blb 0 vddc vdd 0 quatro10t
xrow14 bl blb 0 vddc vdd 0 quatro10t
xrow15 bl blb 0 vddc vdd 0 quatro10t
.ic v(xrow1.a)={vdd} v(xrow1.b)=0 v(xrow1.c)=0 v(xrow1.d)={vdd}
.ic v(xrow2.a)=0 v(xrow2.b)={vdd} v(xrow2.c)={vdd} v(xrow2.d)=0
.ic v(xrow3.a)={vdd} v(xrow3.b)=0 v(xrow3.c)=0 v(xrow3.d)={vdd}
.ic v(xrow4.a)=0 v(xrow4.b)={vdd} v(xrow4.c)={vdd} v(xrow4.d)=0
.ic v(xrow5.a)={vdd} v(xrow5.b)=0 v(xrow5.c)=0 v(xrow5.d)={vdd}
.ic v(xrow6.a)=0 v(xrow6.b)={vdd} v(xrow6.c)={vdd} v(xrow6.d)=0
.ic v(xrow7.a)={vdd} v(xrow7.b)=0 v(xrow7.c)=0 v(xrow7.d)={vdd}
.ic v(xrow8.a)=0 v(xrow8.b)={vdd} v(xrow8.c)={vdd} v(xrow8.d)=0
.ic v(xrow9.a)={vdd} v(xrow9.b)=0 v(xrow9.c)=0 v(xrow9.d)={vdd}
.ic v(xrow10.a)=0 v(xrow10.b)={vdd} v(xrow10.c)={vdd} v(xrow10.d)=0
.ic v(xrow11.a)={vdd} v(xrow11.b)=0 v(xrow11.c)=0 v(xrow11.d)={vdd}
.ic v(xrow12.a)=0 v(xrow12.b)={vdd} v(xrow12.c)={vdd} v(xrow12.d)=0
.ic v(xrow13.a)={vdd} v(xrow13.b)=0 v(xrow13.c)=0 v(xrow13.d)={vdd}
.ic v(xrow14.a)=0 v(xrow14.b)={vdd} v(xrow14.c)={vdd} v(xrow14.d)=0
.ic v(xrow15.a)={vdd} v(xrow15.b)=0 v(xrow15.c)=0 v(xrow15.d)={vdd}

.control
set num_threads=1
option noinit
save v(wl) v(vddc) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d)

let base = @n.xdut.xn4.nsg13_lv_nmos[delvto]
let supply = @vdd[dc]
let half = supply / 2
let margin = vector(2)
let found = vector(2)
let failed = 0
let window = 0
let rail = 0
let last = 0
let written = 0
let wl_rise = 0
let wl_fall = 0

* The cell is judged at the end of the run, 3 ns or more after the word line has fallen and
* the rail is back, so a partial flip that the full rail undoes counts as a failure.
let stop = 11e-9
let settle = 3e-9

let value = 0
while value < 2
  alterparam data = $&value
  let sign = 2 * value - 1

  * BRACKET AND BISECTION ON THE LEVEL
  let low = 0
  let high = supply
  let level = 0
  let run = 0
  let bracketed = 1
  while high - low > 8e-3
    alterparam level = $&level
    reset
    if @n.xdut.xn4.nsg13_lv_nmos[delvto] ne base
      echo "error: reset drew a new mismatch sample"
      let failed = 1
    end

    * A let that fails keeps the old value, so each result starts from one that fails the checks.
    let last = 0
    let written = -1
    let wl_rise = 0
    let wl_fall = stop
    tran 50p $&stop
    let last = length(time) - 1
    let wl_rise = vecmin(time + (v(wl) lt half))
    let wl_fall = vecmax(time * (v(wl) gt half))
    let written = (sign * (v(xdut.a)[last] - half) gt 0) & (sign * (half - v(xdut.b)[last]) gt 0) & (sign * (half - v(xdut.c)[last]) gt 0) & (sign * (v(xdut.d)[last] - half) gt 0)
    if last < 10
      echo "error: the transient gave no result"
      let failed = 1
    end
    if stop - wl_fall < settle
      echo "error: the word line fell too late to judge the cell"
      let failed = 1
    end
    if abs(v(vddc)[last] - supply) > 0.05 * supply
      echo "error: the rail has not recovered when the cell is judged"
      let failed = 1
    end
    if written < 0
      echo "error: the cell nodes could not be read"
      let failed = 1
    end
    if run = 0
      let window = wl_fall - wl_rise
      let rail = vecmin(v(vddc))
    end
    destroy $curplot

    if run = 0
      if written = 0
        echo "error: a bit line at 0 V does not write the cell"
        let bracketed = 0
      end
      let level = supply
    else
      if run = 1
        if written = 1
          echo "error: a bit line at the supply writes the cell"
          let bracketed = 0
        end
      else
        if written = 1
          let low = level
        else
          let high = level
        end
      end
      let level = (low + high) / 2
    end
    if bracketed = 0 | failed = 1
      let high = low
    end
    let run = run + 1
  end
  let margin[value] = low
  let found[value] = bracketed
  let value = value + 1
end

* RESULTS
if failed = 0
  let window_ns = 1e9 * window
  let rail_mv = 1000 * rail
  echo "window_ns = $&window_ns"
  echo "rail_low_mv = $&rail_mv"
  if found[0] = 1
    let wm0_mv = 1000 * margin[0]
    echo "wm0_mv = $&wm0_mv"
  end
  if found[1] = 1
    let wm1_mv = 1000 * margin[1]
    echo "wm1_mv = $&wm1_mv"
  end
  if found[0] & found[1]
    let wm_mv = 1000 * vecmin(margin)
    echo "wm_mv = $&wm_mv"
  end
end
.endc
.end
