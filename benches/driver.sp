driver testbench
.include ../circuits/driver.sp

.option method=gear reltol=1e-4

* SUPPLIES
vddd vddd 0 {vddd}
vss vss 0 0
vnode node 0 0.55
vdrain drain 0 0.2

* CLOCK AND DATA
* Six rising edges at 2, 12, 22, 32, 42 and 52 ns (plus 50 ps to mid-swing),
* then the clock stays low for the idle current.
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0
+ 12n 0 12.1n {vddd} 17n {vddd} 17.1n 0
+ 22n 0 22.1n {vddd} 27n {vddd} 27.1n 0
+ 32n 0 32.1n {vddd} 37n {vddd} 37.1n 0
+ 42n 0 42.1n {vddd} 47n {vddd} 47.1n 0
+ 52n 0 52.1n {vddd} 57n {vddd} 57.1n 0)
rclk clk_src clk 50

* D rises 0.25 ns after the third edge, which must not reach the outputs
* until the fourth, and falls 0.6 ns before the fifth.
vd d_src 0 pwl(0 0 5n 0 5.1n {vddd} 15n {vddd} 15.1n 0
+ 22.25n 0 22.35n {vddd} 41.4n {vddd} 41.5n 0 45n 0 45.1n {vddd})
rd d_src d 50

* DEVICE UNDER TEST
xdriver d clk swp swn vddd vss driver
* Start the slave latch in the D = 0 state, because a plain operating point
* can leave it balanced. Edge 1 then sets both latches from D.
.ic v(xdriver.latch_p)=0 v(xdriver.latch_n)={vddd} v(swp)={vddd} v(swn)=0

* SWITCH LOADS
xloadp drain swp node node sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xloadn drain swn node node sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwirep swp 0 5f
cwiren swn 0 5f

* OUTPUT RESISTANCE
* 1 uA is drawn from the low output and pushed into the high one after the idle window,
* while CLK is low and the output latch holds on its keepers.
iprobep swp 0 pwl(0 0 310n 0 310.1n 1u)
iproben 0 swn pwl(0 0 310n 0 310.1n 1u)

.control
set num_threads=1
tran 5p 340n 0 20p
let vddd_value = v(vddd)[0]
let half = vddd_value/2
let split = v(swp)-v(swn)
let failed = 0

* A measurement that finds no event leaves its vector untouched, so every
* vector is preset to a value that reads as a failure.

* CROSSINGS
* Edge 1 only sets the outputs up; edges 2 to 6 alternate direction.
let worst_cross = 0
let worst_delay = 0
foreach edge 12 22 32 42 52
  let start = $edge*1e-9
  let tclk = 0
  let tcross = 0
  meas tran tclk when v(clk)=half rise=1 td=$&start
  meas tran tcross when split=0 cross=1 td=$&start
  if ( tclk = 0 ) or ( tcross = 0 )
    echo missing event near $edge ns
    let failed = 1
    let worst_cross = vddd_value
    let worst_delay = 1
  else
    meas tran vcross find v(swp) at=$&tcross
    let delay = tcross-tclk
    if vcross > worst_cross
      let worst_cross = vcross
    end
    if delay > worst_delay
      let worst_delay = delay
    end
  end
end

* EARLY CAPTURE
* The outputs must still hold the D = 0 state from edge 3 just before edge 4.
let swn_peak = vddd_value
let swp_low = 0
meas tran swn_peak max v(swn) from=22.6n to=32n
meas tran swp_low min v(swp) from=25n to=32n
let early = 0
if ( swn_peak > half ) or ( swp_low < half )
  let early = 1
end

* SETUP
* Edge 5 must take the D = 0 set up 0.6 ns ahead of it.
let swp_late = 0
let swn_late = vddd_value
meas tran swp_late find v(swp) at=51n
meas tran swn_late find v(swn) at=51n
let setup_fail = 0
if ( swp_late < half ) or ( swn_late > half )
  let setup_fail = 1
end

* IDLE CURRENT AND CLK LOAD
* Idle current is averaged late in the run. The floating nodes inside the
* stacks charge by leakage alone and take about 100 ns to settle when cold.
let idle_avg = 1
let clk_charge = 1
meas tran idle_avg avg i(vddd) from=200n to=300n
meas tran clk_charge integ i(vclk) from=31.9n to=32.6n
if ( idle_avg = 1 ) or ( clk_charge = 1 )
  let failed = 1
end
let idle_na = -idle_avg*1e9

* Edge 6 left D = 1, so SWP is held low and SWN high.
meas tran swp_before find v(swp) at=309n
meas tran swp_after find v(swp) at=339n
meas tran swn_before find v(swn) at=309n
meas tran swn_after find v(swn) at=339n
let rout_low_kohm = (swp_before - swp_after) / 1e-6 / 1e3
let rout_high_kohm = (swn_after - swn_before) / 1e-6 / 1e3
let clk_load_ff = -clk_charge/vddd_value*1e15

echo
echo "crossing_v = $&worst_cross"
let worst_ns = worst_delay*1e9
echo "clk_to_cross_ns = $&worst_ns"
echo "early_capture = $&early"
echo "setup_fail = $&setup_fail"
echo "idle_current_na = $&idle_na"
echo "clk_load_ff = $&clk_load_ff"
echo "rout_low_kohm = $&rout_low_kohm"
echo "rout_high_kohm = $&rout_high_kohm"
echo "missing_events = $&failed"
.endc

.end
