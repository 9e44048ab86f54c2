* retimer_bisect: setup, hold and clock-to-q of the retimer, found by bisection

.include ../blocks/retimer.sp
.include ../blocks/demux4.sp

.param period=1.6n
.param edge={1.5*period}
.param offset=200p
.param polarity=1
.param mode=0

vsup vdd 0 {vdd}

* clock through 50 ohm with 40 ps edges, rising at period/2 and 1.5 period
vclk clk_src 0 pulse(0 {vdd} {period/2-20p} 40p 40p {period/2-40p} {period})
rclk clk_src clk 50

* Data through 50 ohm with 40 ps edges. In setup mode (mode 0) d goes to the new value
* offset before the edge; in hold mode (mode 1) it goes there a cycle early and leaves
* offset after the edge.
.param level0={polarity ? 0 : vdd}
.param level1={polarity ? vdd : 0}
.param t_on={mode ? period : edge-offset-20p}
.param t_off={mode ? edge+offset-20p : 10*period}
vd d_src 0 pwl(0 {level0} {t_on} {level0} {t_on+40p} {level1} {t_off} {level1} {t_off+40p} {level0})
rd d_src d 50

xdut d clk q vdd 0 retimer

* the real demultiplexer input as load, with its word counter held
xload q clk 0 0 q3 q2 q1 q0 vdd 0 demux4

.control
* The same grid, runs and pass rules as retimer_timing, but each search bisects the
* 41 offsets instead of walking down them, which assumes that a pass at one offset
* means a pass at every larger one.
let vhalf = 0.9
let tcq_nominal = 0
let tcq_ps = 0
let setup = 0
let hold = 0
let setup_ps = 0
let hold_ps = 0
let low = 0
let high = 0
let middle = 0
let value = 0
let final = 0
let good = 0
let offsets = vector(41)*10p - 100p
let count = length(offsets)
let found_ps = 0

foreach pol 1 0
  alterparam polarity = $pol
  alterparam mode = 0
  alterparam offset = 600p
  reset
  tran 1p 3.5n
  let vhalf = 0.5*v(vdd)[0]
  meas tran tq when v(q)=$&vhalf cross=1 from=2.3n
  let tcq_nominal = tq - 2.4n
  let tcq_ps = tcq_nominal*1e12
  echo "clk_to_q_ps_$pol = $&tcq_ps"

  foreach mode_now 0 1
    * high is the smallest index known to pass, low the largest known to fail
    let low = -1
    let high = count
    let middle = count - 1
    while middle > low
      let value = offsets[middle]
      alterparam offset = $&value
      alterparam mode = $mode_now
      reset
      tran 1p 3.5n
      let final = v(q)[length(v(q)) - 1]
      let good = 0
      if ($pol = 1 & final gt vhalf) | ($pol = 0 & final lt vhalf)
        let good = 1
        if $mode_now = 0
          meas tran tq when v(q)=$&vhalf cross=1 from=2.3n
          if tq - 2.4n gt 1.1*tcq_nominal
            let good = 0
          end
        end
      end
      if good = 1
        let high = middle
      else
        let low = middle
      end
      if high = count
        let middle = low
      else
        let middle = floor((low + high)/2)
      end
    end
    if high = count
      let found_ps = 1e12
    else
      let found_ps = offsets[high]*1e12
    end
    if $mode_now = 0
      echo "setup_ps_$pol = $&found_ps"
    else
      echo "hold_ps_$pol = $&found_ps"
    end
  end
end
.endc
.end
