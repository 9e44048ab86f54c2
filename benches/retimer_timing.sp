* retimer_timing: setup, hold and clock-to-q of the retimer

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
* loop variables live in the constant plot so that every run can see them
let vhalf = 0.9
let tcq_nominal = 0
let tcq_ps = 0
let setup = 0
let hold = 0
let setup_ps = 0
let hold_ps = 0
let index = 0
let done = 0
let value = 0
let final = 0
let good = 0
let offsets = vector(41)*10p - 100p
let results = vector(41)
let count = length(offsets)

* nominal clock-to-q with the data well clear of the edge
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

  * setup: smallest offset before the edge that still gives clock-to-q within 10 percent
  let setup = 1
  let index = count - 1
  let done = 0
  while index ge 0
    if done = 0
      let value = offsets[index]
      alterparam offset = $&value
      alterparam mode = 0
      reset
      tran 1p 3.5n
      let final = v(q)[length(v(q)) - 1]
      let good = 0
      if ($pol = 1 & final gt vhalf) | ($pol = 0 & final lt vhalf)
        meas tran tq when v(q)=$&vhalf cross=1 from=2.3n
        if tq - 2.4n le 1.1*tcq_nominal
          let good = 1
        end
      end
      if good = 1
        let setup = value
      else
        let done = 1
      end
    end
    let index = index - 1
  end
  let setup_ps = setup*1e12
  echo "setup_ps_$pol = $&setup_ps"

  * hold: smallest offset after the edge that still captures the new value
  let hold = 1
  let index = count - 1
  let done = 0
  while index ge 0
    if done = 0
      let value = offsets[index]
      alterparam offset = $&value
      alterparam mode = 1
      reset
      tran 1p 3.5n
      let final = v(q)[length(v(q)) - 1]
      let good = 0
      if ($pol = 1 & final gt vhalf) | ($pol = 0 & final lt vhalf)
        let good = 1
      end
      if good = 1
        let hold = value
      else
        let done = 1
      end
    end
    let index = index - 1
  end
  let hold_ps = hold*1e12
  echo "hold_ps_$pol = $&hold_ps"
end
.endc
.end
