Clock generator alone, loaded as in the top level

* The supply ramps up before the first clock edge, because ngspice finds no
* operating point for the loaded generator at ss and -40 C.
vsupply vdd 0 pwl(0 0 4n {vdd})

* 16 MHz clock with 0.2 ns edges through the bench driver's 50 ohm
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 50

xdut clk p1 p1b p1d p1db p1e p1eb p1ed p1edb p2 p2b p2d p2db cmpb vdd 0 clockgen

* Switch gates on each phase line, as total widths counted in the top level.
* Source, drain and bulk are tied to the device's own rail, so the load swings
* between overlap and full channel capacitance as the gate switches.
.subckt gate_load_n G VSS w=1u l=0.13u ng=1
xload VSS G VSS VSS sg13_lv_nmos w={w} l={l} ng={ng} as={(ng + 1)/2*w/ng*0.34u} ad={(ng + 1)/2*w/ng*0.34u}
+ ps={(ng + 1)*(w/ng + 0.34u)} pd={(ng + 1)*(w/ng + 0.34u)}
.ends gate_load_n
.subckt gate_load_p G VDD w=1u l=0.13u ng=1
xload VDD G VDD VDD sg13_lv_pmos w={w} l={l} ng={ng} as={(ng + 1)/2*w/ng*0.34u} ad={(ng + 1)/2*w/ng*0.34u}
+ ps={(ng + 1)*(w/ng + 0.34u)} pd={(ng + 1)*(w/ng + 0.34u)}
.ends gate_load_p

* P1: integrator and core resets, CMFB switches, trim reset, logic clock pin
xload_p1 p1 0 gate_load_n w=313.74u ng=32
cwire_p1 p1 0 153f
xload_p1b p1b vdd gate_load_p w=16u ng=2
cwire_p1b p1b 0 150f
xload_p1d p1d 0 gate_load_n w=434.29u ng=44
cwire_p1d p1d 0 100f
xload_p1db p1db vdd gate_load_p w=434.29u ng=44
cwire_p1db p1db 0 100f

* P1E and its delayed copies: stage 1 input tops, bootstrap switches, adder plates
xload_p1e p1e 0 gate_load_n w=80u ng=8
cwire_p1e p1e 0 100f
cwire_p1eb p1eb 0 100f
xload_p1edn p1ed 0 gate_load_n w=60u ng=6
xload_p1edp p1ed vdd gate_load_p w=4u
cwire_p1ed p1ed 0 60f
xload_p1edbn p1edb 0 gate_load_n w=16u ng=2
xload_p1edbp p1edb vdd gate_load_p w=104u ng=11
cwire_p1edb p1edb 0 60f

* P2 and its delayed copies: transfer switches, DAC drivers, adder resets
xload_p2n p2 0 gate_load_n w=397.14u ng=40
xload_p2p p2 vdd gate_load_p w=4u
cwire_p2 p2 0 150f
xload_p2b p2b vdd gate_load_p w=120u ng=12
cwire_p2b p2b 0 150f
xload_p2dn p2d 0 gate_load_n w=304.14u ng=31
xload_p2dp p2d vdd gate_load_p w=7u
cwire_p2d p2d 0 150f
xload_p2dbn p2db 0 gate_load_n w=35u ng=4
xload_p2dbp p2db vdd gate_load_p w=325.14u ng=33
cwire_p2db p2db 0 150f

* comparator clock: fourteen 8 um tails, 28 latch resets of 0.5 um
xload_tails cmpb vdd gate_load_p w=112u l=0.26u ng=14
xload_resets cmpb 0 gate_load_n w=14u ng=28
cwire_cmpb cmpb 0 100f

.control
set num_threads=1
save v(clk) v(p1) v(p1e) v(p2) v(cmpb) v(vdd) v(xdut.cmp_clock)
tran 10p 440n 0 20p

let supply = 0
meas tran supply find v(vdd) at=100n
let half = supply/2
let high_mark = 0.9*supply

* Three clocks after start-up, from the CLK rising edges at 130, 192.5 and 255 ns
let clock = 0
while clock < 3
  let start = 130e-9 + clock*62.5e-9
  let p1_rise = -1
  let p1e_fall = -1
  let p1_fall = -1
  let p2_rise = -1
  let p2_fall = -1
  let p1_next = -1
  let p1e_next = -1
  meas tran p1_rise when v(p1)=$&half rise=1 from=$&start
  meas tran p1e_fall when v(p1e)=$&half fall=1 from=$&p1_rise
  meas tran p1_fall when v(p1)=$&half fall=1 from=$&p1_rise
  meas tran p2_rise when v(p2)=$&half rise=1 from=$&p1_fall
  meas tran p2_fall when v(p2)=$&half fall=1 from=$&p2_rise
  meas tran p1_next when v(p1)=$&half rise=1 from=$&p2_fall
  meas tran p1e_next when v(p1e)=$&high_mark fall=1 from=$&p1_next

  * Failing values stay unless every edge was found, in order
  let lead_ns = -1
  let gap_p1p2_ns = -1
  let gap_p2p1_ns = -1
  let p1_high_ns = -1
  let p2_high_ns = -1
  let cmp_runt_pct = 100
  let ordered = (p1_rise gt start) & (p1e_fall gt p1_rise) & (p1_fall gt p1e_fall) & (p2_rise gt p1_fall)
  let ordered = ordered & (p2_fall gt p2_rise) & (p1_next gt p2_fall)
  if ordered
    let lead_ns = (p1_fall - p1e_fall)*1e9
    let gap_p1p2_ns = (p2_rise - p1_fall)*1e9
    let gap_p2p1_ns = (p1_next - p2_fall)*1e9
    let p1_high_ns = (p1_fall - p1_rise)*1e9
    let p2_high_ns = (p2_fall - p2_rise)*1e9
  end

  * Runt: the highest level of the active-high comparator clock, or the
  * deepest dip of CMPB below the supply, while the comparators must stay
  * reset. The window opens 2 ns after P2 rises, once the reset edge is
  * over, and closes when the next P1E edge starts.
  let quiet = p2_rise + 2e-9
  if ordered & (p1e_next gt quiet)
    let cmpb_low = -10
    let clock_peak = -10
    meas tran cmpb_low min v(cmpb) from=$&quiet to=$&p1e_next
    meas tran clock_peak max v(xdut.cmp_clock) from=$&quiet to=$&p1e_next
    if (cmpb_low gt -1) & (clock_peak gt -1)
      let worst = supply - cmpb_low
      if clock_peak gt worst
        let worst = clock_peak
      end
      if worst lt 0
        let worst = 0
      end
      let cmp_runt_pct = worst/supply*100
    end
  end

  echo lead_ns = $&lead_ns
  echo gap_p1p2_ns = $&gap_p1p2_ns
  echo gap_p2p1_ns = $&gap_p2p1_ns
  echo p1_high_ns = $&p1_high_ns
  echo p2_high_ns = $&p2_high_ns
  echo cmp_runt_pct = $&cmp_runt_pct
  let clock = clock + 1
end
.endc

.end
