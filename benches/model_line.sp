model_line: line delay against vctl in every band, and where the line dies
* ----------------------------------------------------------------------------
* model_line.sp          line delay grid and dead limit for the model
* ----------------------------------------------------------------------------

.include $ROOT/spice/vcdl.spice
.option method=trap klu
.csparam vsup={vdd}

* The fit runs the deck twice. The first run (start_only = 1) writes the
* operating point at each control level and stops. The fit passes the node
* voltages inside the subcircuits to the second run as .nodeset lines that
* select the level by start_level, and the grid resets the circuit at each
* level. From them a point's operating point converges in 7 to 9 Newton
* iterations at tt to within nanovolts of the gmin-stepping solution, where
* a cold start fails the direct Newton start and takes about 400 iterations
* of gmin stepping. The band does not change the operating point.
.param start_only = 0
.param start_level = 0
.csparam start_only = {start_only}

* ============================================================================
* Supplies, bias and controls
* ============================================================================
vline  vline  0  {vdd}
vbench vbench 0  {vdd}
vctl   vctl   vstair 0.85
vstair vstair 0 pwl(0 0 1n 0)
vband0 band0  0  0
vband1 band1  0  0
vband2 band2  0  0

* the bias block feeds the replica and the level shifters, and its ladder
* gives the window levels
xbias  vbench 0 vbench ib_cp ib_dcc ib_line ib_mon lsb vmid vref_lo vref_hi bias
xld_cp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_dcc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xld_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* ============================================================================
* Clock in
* ============================================================================
* The grid reads the first falling edge from a settled line, so the source
* starts high with a long low phase. The dead-limit run alters it to an
* 80 MHz clock of 50% duty.
vclk   clk 0 pulse({vdd} 0 1n 60p 60p 40n 50n)
rclk   clk in 50

* ============================================================================
* Line and tap loads
* ============================================================================
xline  vline 0 in vctl ib_line band0 band1 band2
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 vcdl

xl0 vbench 0 p0 n0 phi0 lsb level_shift
xl1 vbench 0 p1 n1 phi1 lsb level_shift
xl2 vbench 0 p2 n2 phi2 lsb level_shift
xl3 vbench 0 p3 n3 phi3 lsb level_shift
xl4 vbench 0 p4 n4 phi4 lsb level_shift
xl5 vbench 0 p5 n5 phi5 lsb level_shift
xl6 vbench 0 p6 n6 phi6 lsb level_shift
xl7 vbench 0 p7 n7 phi7 lsb level_shift
xl8 vbench 0 p8 n8 phi8 lsb level_shift
xl9 vbench 0 p9 n9 phi9 lsb level_shift
cl0 phi0 0 15f
cl1 phi1 0 15f
cl2 phi2 0 15f
cl3 phi3 0 15f
cl4 phi4 0 15f
cl5 phi5 0 15f
cl6 phi6 0 15f
cl7 phi7 0 15f
cl8 phi8 0 15f
cl9 phi9 0 15f

.control
set num_threads=1
option noinit

* ============================================================================
* Window levels
* ============================================================================
* The cold start goes straight to gmin stepping.
if start_only = 1
  option noopiter
end
op
let ladder = v(vref_lo)
set lotext = "$&ladder"
let ladder = v(vmid)
set midtext = "$&ladder"
let ladder = v(vref_hi)
set hitext = "$&ladder"
destroy all
let vref_lo = $lotext
let vref_hi = $hitext
let vmid = $midtext
echo "vref_lo_v = $&vref_lo"
echo "vmid_v = $&vmid"
echo "vref_hi_v = $&vref_hi"

* ============================================================================
* Delay grid
* ============================================================================
* Nine levels from 0 V to vdd, five of them inside the window. The delay is
* phi0 to phi9 at the line's differential taps; -1 marks a point whose edge
* was not found, which the model reads as a dead line.
let level = vector(9)
let level[0] = 0
let level[1] = 0.4
let level[2] = vref_lo
let level[3] = (vref_lo + vmid)/2
let level[4] = vmid
let level[5] = (vmid + vref_hi)/2
let level[6] = vref_hi
let level[7] = 1.3
let level[8] = vsup
let last = vector(9)*0
let failed = 0

* start points, band 0
if start_only = 1
  foreach k 0 1 2 3 4 5 6 7 8
    let v = level[$k]
    alter vctl dc = $&v
    op
    set written = "model_line_op{$k}.txt"
    print all > $written
    destroy all
  end
  quit
end

* The reset applies the level's node sets, and restores every source to
* its line in the deck.
foreach k 0 1 2 3 4 5 6 7 8
  alterparam start_level = $k
  reset
  let v = level[$k]
  alter vctl dc = $&v
  foreach band 0 1 2 3 4 5 6 7
    let b = $band
    let bit0 = vsup*(b - 2*floor(b/2))
    let bit1 = vsup*(floor(b/2) - 2*floor(b/4))
    let bit2 = vsup*floor(b/4)
    alter vband0 dc = $&bit0
    alter vband1 dc = $&bit1
    alter vband2 dc = $&bit2

    * The stop command ends the run at phi9's first fall. A point that runs
    * to the bound, 3.7 times the last band's delay at this level and
    * 3.8 ns, has no edge.
    let guess = 25e-9
    if last[$k] > 0
      let guess = 1.3*last[$k]
    end
    let bound = 2.56*(1.5e-9 + 1.1*guess)
    stop when v(p9) < v(n9)
    tran 20p $&bound 0 200p
    delete all
    let d0 = v(p0) - v(n0)
    let d9 = v(p9) - v(n9)
    let t0 = -1
    let t9 = -1
    meas tran t0 when d0=0 fall=1
    meas tran t9 when d9=0 fall=1
    let td = -1
    if t0 > 0 and t9 > t0
      let td = (t9 - t0)*1e9
      let last[$k] = t9 - t0
    end
    echo "band{$band}_level{$k}_v = $&v"
    echo "band{$band}_level{$k}_delay_ns = $&td"
    destroy all
  end
end

* ============================================================================
* Dead limit
* ============================================================================
* Band 1 runs at 80 MHz with vctl stepped up from 0 V, four cycles a step,
* through delays of about 2.2 to 1.1 periods. The model counts a step as
* dead when its phi9 swing in the last cycle is under half of the largest
* step's, and takes the line as dead above the last dead step's delay.
* The run starts with the clock low, far from every node set, so its
* operating point goes straight to gmin stepping as in a cold start.
option noopiter
alter vband0 dc = $&vsup
alter vband1 dc = 0
alter vband2 dc = 0
alter @vclk[pulse] = [ 0 $&vsup 1n 60p 60p 6.19n 12.5n ]
alter vctl dc = 0
alter @vstair[pwl] = [ 0 0 50n 0 50.1n 0.1 100n 0.1 100.1n 0.2 150n 0.2 150.1n 0.3 200n 0.3 200.1n 0.4 250n 0.4 250.1n 0.5 300n 0.5 300.1n 0.6 350n 0.6 350.1n 0.7 400n 0.7 ]
tran 20p 400n 0 200p
let d9 = v(p9) - v(n9)
foreach step 0 1 2 3 4 5 6 7
  let from = 37.5e-9 + 50e-9*$step
  let to = 50e-9*($step + 1)
  let high = 0
  let low = 0
  meas tran high max d9 from=$&from to=$&to
  meas tran low min d9 from=$&from to=$&to
  let swing = high - low
  echo "dead_step{$step}_swing_v = $&swing"
end

shell sh $ROOT/benches/cpu_time.sh
.endc
.end
