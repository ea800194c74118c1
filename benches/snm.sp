Quatro-10T read SNM
.include ../cells/quatro10t.sp

.param stored=0

* READ CONDITION
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

Xdut bl blb wl vddc vdd 0 quatro10t

* The transient starts from an operating point clamped to these levels, not from uic. With uic the PSP
* charges start at zero and the first step pulls C down by about 0.7 V, which would flip the cell early.
.ic v(xdut.a)={stored*vdd} v(xdut.b)={(1-stored)*vdd} v(xdut.c)={(1-stored)*vdd} v(xdut.d)={stored*vdd}

.option klu

.control
set num_threads=1
option noinit
save v(xdut.a) v(xdut.b)

* SAMPLED THRESHOLDS
let base1 = @n.xdut.xn1.nsg13_lv_nmos[delvto]
let base2 = @n.xdut.xn2.nsg13_lv_nmos[delvto]
let base3 = @n.xdut.xn3.nsg13_lv_nmos[delvto]
let base4 = @n.xdut.xn4.nsg13_lv_nmos[delvto]
let supply = @vdd[dc]
let margin = vector(2)
let failed = 0
let held = 0
let last = 0

* Noise Vn at A shifts the thresholds of N2 and N3 by -Vn, and -Vn at B those of N1 and N4 by +Vn.
* Stored 0 is pushed by +Vn at A and -Vn at B, stored 1 by the opposite pair.
let state = 0
while state < 2
  if state = 1
    alterparam stored=1
    reset
    if @n.xdut.xn1.nsg13_lv_nmos[delvto] ne base1
      echo "error: reset drew a new mismatch sample"
      let failed = 1
    end
  end
  let sign = 1 - 2 * state

  * BISECTION ON VN
  * Just past the margin the cell leaves its state slowly, so a 3 ns window read 2 mV high; 10 ns
  * agrees with 100 ns.
  let low = 0
  let high = supply
  let noise = supply
  let first = 1
  while high - low > 1e-3
    alter @n.xdut.xn1.nsg13_lv_nmos[delvto] = base1 + sign * noise
    alter @n.xdut.xn4.nsg13_lv_nmos[delvto] = base4 + sign * noise
    alter @n.xdut.xn2.nsg13_lv_nmos[delvto] = base2 - sign * noise
    alter @n.xdut.xn3.nsg13_lv_nmos[delvto] = base3 - sign * noise
    * A transient that fails makes no plot and leaves last at 0.
    let last = 0
    tran 10p 10n
    let last = length(time) - 1
    if last < 1
      echo "error: the transient at $&noise V of noise failed"
      let failed = 1
    end
    let held = sign * (v(xdut.b)[last] - v(xdut.a)[last]) gt 0
    destroy $curplot
    if first
      if held
        echo "error: noise of a full supply leaves the cell unflipped"
        let failed = 1
      end
      let first = 0
    else
      if held
        let low = noise
      else
        let high = noise
      end
    end
    let noise = (low + high) / 2
  end
  let margin[state] = low
  let state = state + 1
end

* RESULTS
if failed = 0
  let snm0_mv = 1000 * margin[0]
  let snm1_mv = 1000 * margin[1]
  let snm_mv = 1000 * vecmin(margin)
  echo "snm_stored0_mv = $&snm0_mv"
  echo "snm_stored1_mv = $&snm1_mv"
  echo "snm_mv = $&snm_mv"
end
.endc
.end
