divider: first feedback edge after restarts released by the reference, at bins 0 and 6

.include $ROOT/blocks/divider.sp
.include $ROOT/benches/driver.sp
.include $ROOT/benches/load.sp
* KLU takes about a quarter of the default solver's CPU on the register's extracted network
.options method=trap klu

.param ratio=13
.param fref=250meg
.param residue=0
.param period={1/(ratio*fref*(1 + residue))}
.param tstep={1/(19*fref*(1 + residue))/50}
.param b0={ratio - 2*floor(ratio/2)} b1={floor(ratio/2) - 2*floor(ratio/4)}
.param b2={floor(ratio/4) - 2*floor(ratio/8)} b3={floor(ratio/8) - 2*floor(ratio/16)}
.param b4={floor(ratio/16) - 2*floor(ratio/32)}

* restarts per bin, hold time, and the first two placements of the restart's falling edge
* after a ring clock falling edge
.param restarts=4
.param held=0.6n
.param early_check=40p
.param late_check=120p
.param launch_guess=60p

* supplies; the divider and the logic's register ramp up, since held dynamic nodes have no
* operating point of their own
vlogic vdd_logic 0 pwl(0 0 200p {vdd})
vdrive vdd_drive 0 {vdd}
vload vdd_load 0 {vdd}

* ring clock at the bin's frequency
vclock clock_source 0 pulse(0 {vdd} 0 {0.3*period} {0.3*period} {0.2*period} {period})
xclock vdd_drive 0 clock_source clk driver
xclock_load vdd_load 0 clk load

* reference edges that assert and release the restart, and the register's input; the control
* section places them for each restart
vassert assert_edge 0 pulse(0 {vdd} 1u 20p 20p 0.2n 1u)
vrelease reference_source assert_edge pulse(0 {vdd} 1u 20p 20p 0.2n 1u)
xreference vdd_drive 0 reference_source ref driver
vdata data_source 0 pulse(0 {vdd} 1u 20p 20p 1u 2u)
xdata vdd_drive 0 data_source data driver
Cdata data 0 {1f*wire_scale}

* the logic's output register, the kit's DFFHQNx1 with its extracted parasitics; its ports run
* in the order of the kit's SPICE netlist, not of its CDL, and its output is inverted, so a low
* input asserts the restart
xregister vss_logic vdd_logic ref data rst DFFHQNx1_ASAP7_75t_R
vlogic_ground vss_logic 0 0
Crst rst 0 {1f*wire_scale}

* ratio bits through a source resistance
vbit0 bit0_source 0 {b0*vdd}
vbit1 bit1_source 0 {b1*vdd}
vbit2 bit2_source 0 {b2*vdd}
vbit3 bit3_source 0 {b3*vdd}
vbit4 bit4_source 0 {b4*vdd}
Rbit0 bit0_source n0 1k
Rbit1 bit1_source n1 1k
Rbit2 bit2_source n2 1k
Rbit3 bit3_source n3 1k
Rbit4 bit4_source n4 1k

xdivider vdd_logic 0 clk n0 n1 n2 n3 n4 rst fb divider
Cfb fb 0 {1f*wire_scale}
xfb_load vdd_load 0 fb load

.csparam level={vdd}
.csparam half={vdd/2}
.csparam tstep={tstep}
.csparam reference_period={1/fref}
.csparam residue={residue}
.csparam fref={fref}
.csparam restarts={restarts}
.csparam held={held}
.csparam early_check={early_check}
.csparam late_check={late_check}
.csparam launch_guess={launch_guess}
.save v(ref) v(fb) v(rst) v(clk)

.control
* the restart's falling edge is placed at a chosen time after a ring clock falling edge; the
* first two placements bracket the sampler's aperture and each later one halves the bracket,
* carried from bin 0 into bin 6
let early = 0
let late = 1/(19*fref*(1 + residue))
let launch = launch_guess
let failures = 0

foreach ratio 13 19
  let ratio_now = $ratio
  let period = 1/(ratio_now*fref*(1 + residue))
  let tstop = 0.8n + held + period + reference_period + 0.75n
  alterparam ratio = $ratio

  let k = 1
  while k <= restarts
    if ratio_now = 13 & k = 1
      let target = early_check
    else
      if ratio_now = 13 & k = 2
        let target = late_check
      else
        let target = (early + late)/2
      end
    end

    * each restart runs from the supply ramp in a transient of its own, so the register's input
    * only rises; a falling input stopped the kit's extracted register with a time step too
    * small at tt and ff
    reset
    destroy all
    let tnext = 0.8n
    delete all
    stop when time > $&tnext
    tran $&tstep $&tstop 0 $&tstep

    * the clock's own grid of falling edges at the divider
    let grid = -1
    let grid_end = -1
    meas tran grid when v(clk)=$&half fall=1 td=0.2n
    meas tran grid_end when v(clk)=$&half fall=2 td=0.2n
    let measured_period = grid_end - grid
    if grid < 0 | grid_end < 0 | abs(measured_period/period - 1) > 0.01
      echo "error: the ring clock does not run at ratio $ratio"
      let failures = failures + 1
    end

    let assert_time = tnext + 50p
    let wanted = assert_time + held + launch
    let edges = ceil((wanted - target - grid)/period)
    let release_time = grid + edges*period + target - launch
    let data_time = assert_time + held/2
    alter @vassert[pulse] = [ 0 $&level $&assert_time 20p 20p 0.2n 1u ]
    alter @vrelease[pulse] = [ 0 $&level $&release_time 20p 20p 0.2n 1u ]
    alter @vdata[pulse] = [ 0 $&level $&data_time 20p 20p 1u 2u ]
    let now = release_time + reference_period + 0.65n
    delete all
    stop when time > $&now
    resume
    inventory
    rusage tranpoints
    let reached_time = time[length(time) - 1]
    echo "stop_reached = $&reached_time"
    if reached_time < now
      echo "error: restart $&k at ratio $ratio stopped short"
      let failures = failures + 1
    end

    * the release edge at the register, the restart at the divider and the first feedback edge
    let reference_edge = -1
    let restart_edge = -1
    let feedback_edge = -1
    let from = release_time - 50p
    meas tran reference_edge when v(ref)=$&half rise=1 td=$&from
    meas tran restart_edge when v(rst)=$&half fall=1 td=$&from
    let from = release_time + 1n
    meas tran feedback_edge when v(fb)=$&half rise=1 td=$&from
    if reference_edge < 0 | restart_edge < reference_edge | feedback_edge < 0
      echo "error: restart $&k at ratio $ratio has no reference, restart or feedback edge"
      let failures = failures + 1
    else
      let launch = restart_edge - release_time
      let after_grid = restart_edge - grid - floor((restart_edge - grid)/period)*period
      let offset = feedback_edge - reference_edge - reference_period
      echo "restart_sample $ratio $&period $&after_grid $&offset"
      if offset + after_grid > 1.5*period
        if after_grid < late
          let late = after_grid
        end
      else
        if after_grid > early
          let early = after_grid
        end
      end
    end
    let k = k + 1
  end
end

echo "restart_failures = $&failures"
.endc
.end
