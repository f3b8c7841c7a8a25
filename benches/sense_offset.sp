sense amplifier offset, binary search with the real se driver

.include ../spice/timing.sp
.include ../spice/sense_amp.sp

* supplies
vddp vddp 0 {vdd}
vbench vbench 0 {vdd}

* access clock and controls through kit buffers
* iso is pulsed first so that every trial starts from q = 0.
vclk clk_in 0 pulse(0 {vdd} 0.4n 100p 100p 4n 20n)
xbclk clk_acc clk_in vbench 0 sg13g2_buf_4
vwr wr_in 0 0
xbwr wr wr_in vbench 0 sg13g2_buf_4
viso iso_in 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
xbiso iso iso_in vbench 0 sg13g2_buf_4

* timing block, se driver under test
xtiming clk_acc wr pre_n wl_en se wr_en vddp 0 timing

* estimated wire on the row-wide controls
cwse se 0 7.5f
cwpre pre_n 0 7.5f
cwwl wl_en 0 7.5f
cwwr wr_en 0 7.5f

* bitlines of the amplifier under test
* The 30 fF bitlines are set through 1 MOhm, so during a decision the input
* sees a floating bitline, kickback included, and a new differential needs
* only an alter, not a re-parse.
vbl blset 0 {vdd}
vblb blbset 0 {vdd}
rbl blset bl 1meg
rblb blbset blb 1meg
cbl bl 0 30f
cblb blb 0 30f

* amplifier under test and its output load
xdut bl blb se iso q vddp 0 sense_amp
cq q 0 10f

* the other 15 amplifiers on se
vblx blx 0 {vdd}
vblbx blbx 0 {vdd-0.1}
xload1 blx blbx se iso ql1 vddp 0 sense_amp
xload2 blx blbx se iso ql2 vddp 0 sense_amp
xload3 blx blbx se iso ql3 vddp 0 sense_amp
xload4 blx blbx se iso ql4 vddp 0 sense_amp
xload5 blx blbx se iso ql5 vddp 0 sense_amp
xload6 blx blbx se iso ql6 vddp 0 sense_amp
xload7 blx blbx se iso ql7 vddp 0 sense_amp
xload8 blx blbx se iso ql8 vddp 0 sense_amp
xload9 blx blbx se iso ql9 vddp 0 sense_amp
xload10 blx blbx se iso ql10 vddp 0 sense_amp
xload11 blx blbx se iso ql11 vddp 0 sense_amp
xload12 blx blbx se iso ql12 vddp 0 sense_amp
xload13 blx blbx se iso ql13 vddp 0 sense_amp
xload14 blx blbx se iso ql14 vddp 0 sense_amp
xload15 blx blbx se iso ql15 vddp 0 sense_amp

.control
set num_threads=1
* Gear with reltol 1e-4: looser settings moved a sample's offset from 23 mV to 29 mV
* (reltol 5e-4) and 75 mV (trapezoidal), and some stopped with a timestep too small.
option method=gear reltol=1e-4
save v(q) v(se) v(vddp)
let common = @vddp[dc]
set failed = 0

* search the flip point in 6 halvings of +-128 mV, to 4 mV
* A trial near the flip point can leave the latch slow to settle, so q is judged
* against half the rail; only a transient that stopped early voids the search.
let low = -0.128
let high = 0.128
let count = 0
while count < 6
  let middle = (low + high) / 2
  let upper = common + middle / 2
  let lower = common - middle / 2
  alter vbl dc = $&upper
  alter vblb dc = $&lower
  tran 100p 3.2n
  let last = length(time) - 1
  let qend = v(q)[last]
  let rail = v(vddp)[last]
  if time[last] < 3.15e-9
    set failed = 1
  end
  if qend > 0.5 * rail
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end

* report only a clean search inside its range
if high > 0.127
  set failed = 1
end
if low < -0.127
  set failed = 1
end
let offset = (low + high) / 2 * 1000
if $failed = 0
  echo "offset_mv = $&offset"
else
  echo "search failed: a transient stopped early or the offset lies outside +-128 mV"
end

* time q after se for a 60 mV differential, six times the offset budget
let upper = common + 0.03
let lower = common - 0.03
alter vbl dc = $&upper
alter vblb dc = $&lower
tran 50p 3.2n
let half = v(vddp)[0] / 2
meas tran serise when v(se)=half rise=1 > /dev/null
meas tran qrise when v(q)=half rise=1 > /dev/null
let delay = (qrise - serise) * 1e9
echo "q_delay_ns = $&delay"
.endc

.end
