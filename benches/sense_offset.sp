sense amplifier offset, binary search with the real se driver

.include ../spice/timing.sp
.include ../spice/sense_amp.sp
.include ../spice/row_decoder.sp
.include ../spice/replica_column.sp
.include ../spice/sense_amp_loads.sp

* circuit of the run, 0 for the recorded access and 1 for the search
.param replay = 0

* rbl's wire, where the replica column is simulated from its schematic; a drawn
* replica column's extraction holds it
.param rbl_wire = 0

* factor on the replayed se edge's rise from 10% to 90%, 1 for the edge as recorded
.param edge_stretch = 1
vstretch stretch 0 {edge_stretch}

* supplies
vddp vddp 0 {vdd}
vbench vbench 0 {vdd}

.if (replay == 0)

* access clock and controls through kit buffers
* iso starts high so that the access starts from q = 0, and falls with the
* clock edge, which saves the solver a separate edge.
vclk clk_in 0 pulse(0 {vdd} 0.4n 100p 100p 4n 20n)
xbclk clk_acc clk_in vbench 0 sg13g2_buf_4
vwr wr_in 0 0
xbwr wr wr_in vbench 0 sg13g2_buf_4
viso iso_in 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
xbiso iso iso_in vbench 0 sg13g2_buf_4

* timing block, se driver under test
xtiming clk_acc wr rbl pre_n wl_en se wr_en vddp 0 timing
rse se se_dut 1

* replica bitline that fires se, its word line from the decoder's replica row
* The address selects word 0, whose line is left unloaded.
xdecoder 0 0 0 0 wl_en iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp 0 row_decoder
xreplica rwl rbl pre_n vddp 0 replica_column
cwrwl rwl 0 12.1f
cwrbl rbl 0 {rbl_wire}

* wire of the row-wide controls in 16 columns, from the drawn column's extraction
* se runs down every column to its latch tail, 18.3 fF a column.
cwse se 0 292.8f
cwpre pre_n 0 19.2f
cwwl wl_en 0 3.0f
cwwr wr_en 0 29.9f

.else

* se replayed from the recorded access, iso pulsed at the start
viso iso 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0)
vrep se_dut 0 pwl(0 0 1n 0)

.endif

* bitlines of the amplifier under test
* The bitlines are set through 1 MOhm, so during a decision the input sees a
* floating bitline, kickback included, and a new differential needs only an
* alter, not a re-parse. Each has 30 fF to ground and 5 fF to the other.
vbl blset 0 {vdd}
vblb blbset 0 {vdd}
rbl blset bl 1meg
rblb blbset blb 1meg
cbl bl 0 30f
cblb blb 0 30f
cblblb bl blb 5f

* amplifier under test and its output load
xdut bl blb se_dut iso q vddp 0 sense_amp
cq q 0 10f

.if (replay == 0)

* the other 15 amplifiers on se, on one held bitline pair
* One copy whose every kit device has m=15 (spice/sense_amp_loads.sp, typed from
* the amplifier's schematic): the 15 move as one, and against 15 instances the
* recorded access at tt fell from 10.2 to 7.6 s of CPU with se's rise the same to
* 0.03 ps and kick_mv to 0.01 mV. m stays off the project's own subcircuits.
vblx blx 0 {vdd}
vblbx blbx 0 {vdd-0.1}
xloads blx blbx se iso vddp 0 sense_amp_loads

.endif

.control
set num_threads=1
* Gear with reltol 1e-4: looser settings moved a sample's offset from 23 mV to 29 mV
* (reltol 5e-4) and 75 mV (trapezoidal), and some stopped with a timestep too small.
* Every run needs a fresh operating point, and direct Newton never finds it
* here, so gmin stepping starts at once. Source stepping alone was faster but
* failed on one sample of fifty at ss.
option method=gear reltol=1e-4 noopiter
save v(q) v(se_dut) v(vddp) v(bl)
let common = @vddp[dc]
let half = common / 2
let live = 0
let stop = 0
let shift = 0
let edge = 0
let factor = 1
set failed = 0

* time q after se for a 60 mV differential, six times the offset budget
* The access pauses once q is valid and runs on to twice the delay after se,
* which is all that the search replays.
let upper = common + 0.03
let lower = common - 0.03
alter vbl dc = $&upper
alter vblb dc = $&lower
stop when v(q) > $&half
tran 100p 3.2n
meas tran serise when v(se_dut)=half rise=1 > /dev/null
meas tran qrise when v(q)=half rise=1 > /dev/null
let tenth = 0.1 * common
let ninth = 0.9 * common
meas tran se10 when v(se_dut)=$&tenth rise=1 > /dev/null
meas tran se90 when v(se_dut)=$&ninth rise=1 > /dev/null
let stop = qrise + (qrise - serise)
delete all
stop when time > $&stop
resume
delete all
let delay = (qrise - serise) * 1e9
echo "q_delay_ns = $&delay"

* report the kickback as the largest dip of the high bitline in that time
meas tran blmin min v(bl) > /dev/null
let kick = (upper - blmin) * 1000
echo "kick_mv = $&kick"

* record the se edge at the amplifier for the search
* The trials replay it from 0.3 ns before se to twice the delay after, moved
* to start 0.2 ns into the run. Points 20 ps apart on the edge and 100 ps
* apart after it are kept, because each corner of the replay is a breakpoint
* for the solver.
let live = qrise
let first = serise - 0.3e-9
let shift = 0.2e-9 - first
let count = length(time)
let edge = vector(200)
let edge[0] = 0
let edge[1] = 0
let taken = 1
let next = first
let index = 0
while index < count
  if time[index] > next & time[index] < stop + 1e-12 & taken < 99
    let edge[2 * taken] = time[index] + shift
    let edge[2 * taken + 1] = v(se_dut)[index]
    let taken = taken + 1
    let next = time[index] + 20e-12
    if time[index] > serise + 0.2e-9
      let next = time[index] + 100e-12
    end
  end
  let index = index + 1
end
let edge = edge[0, 2 * taken - 1]
let stop = stop + shift

* stretch the edge's rise by the bench factor, moving later points along
let factor = @vstretch[dc]
let start = se10 + shift
let rise = se90 - se10
let index = 1
while index < taken
  if edge[2 * index] > start
    if edge[2 * index] < se90 + shift
      let edge[2 * index] = start + factor * (edge[2 * index] - start)
    else
      let edge[2 * index] = edge[2 * index] + (factor - 1) * rise
    end
  end
  let index = index + 1
end
let stop = stop + (factor - 1) * rise
let rise_ps = factor * rise * 1e12
echo "se_rise_ps = $&rise_ps"
destroy all

* rebuild the deck with the amplifier alone on the replayed edge
* The recorded edge carries the amplifier's own load on se, and a trial
* differs from the recorded access only by millivolts at the inputs. The
* amplifier keeps its mismatch draw across the reset.
alterparam replay = 1
reset
alter @vrep[pwl] = [ $&edge ]

* search the flip point from 0 mV, stepping out by 4, 8, 16, 32 and 64 mV until
* q changes, then halving the bracket to 2 mV, within +-128 mV
* A trial still unresolved at its end lies within a fraction of a millivolt
* of the flip point, so either reading moves the result by less than that. At
* 1.5 times the delay, trials 2 mV from the flip point at ff were still rising.
* q is judged against half the rail; only a transient that stopped early
* voids the search.
let low = -0.128
let high = 0.128
let middle = 0
let count = 0
let done = 0
while done = 0
  let upper = common + middle / 2
  let lower = common - middle / 2
  alter vbl dc = $&upper
  alter vblb dc = $&lower
  tran 100p $&stop
  let last = length(time) - 1
  let qend = v(q)[last]
  let rail = v(vddp)[last]
  if time[last] < stop - 20e-12
    set failed = 1
  end
  if qend > 0.5 * rail
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
  if high - low < 0.0021
    let done = 1
  else
    if high > 0.1279 & low > -0.0001 & low < 0.0639
      let middle = 2 * low
      if middle < 0.004
        let middle = 0.004
      end
    else
      if low < -0.1279 & high < 0.0001 & high > -0.0639
        let middle = 2 * high
        if middle > -0.004
          let middle = -0.004
        end
      else
        let middle = (low + high) / 2
      end
    end
  end
  if count > 13
    set failed = 1
    let done = 1
  end
end

* check the replay against the recorded access at 60 mV
* A replay whose q moves by more than 5 ps voids the search. A stretched
* edge moves q by design, so only the edge as recorded is checked.
if factor = 1
  let upper = common + 0.03
  let lower = common - 0.03
  let stop = live + shift + 50e-12
  alter vbl dc = $&upper
  alter vblb dc = $&lower
  tran 100p $&stop
  meas tran qreplay when v(q)=half rise=1 > /dev/null
  let slip = abs(qreplay - shift - live)
  if slip > 5e-12
    set failed = 1
  end
end

* report only a clean search inside its range
if high > 0.1279
  set failed = 1
end
if low < -0.1279
  set failed = 1
end
let offset = (low + high) / 2 * 1000
if $failed = 0
  echo "offset_mv = $&offset"
else
  echo "search failed: a transient stopped early, the replay slipped or the offset lies outside +-128 mV"
end
.endc

.end
