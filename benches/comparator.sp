* comparator: StrongARM decisions after large inputs, offset by ramps, kickback on x2

vdd VDD 0 {vdd}

* CLOCK

* p1 with the phase generator's 0.4 ns edge through 100 Ohm, rising every 500 ns from 0.5 us
.param first=500e-9 period=500e-9
vclk clks 0 pulse(0 {vdd} {first} 0.4n 0.4n 228n {period})
rclk clks clk 100

* INPUTS

* x2p and x2n through OTA2's 5 kOhm, each loaded by integrator 2's 0.47 pF MIM and 30 fF of wiring.
* Each input moves 125 ns before its decision, in phase 2 as the integrator does.
.func change(k) {first + k*period - 125e-9}
.param small=0.5e-3 large=0.3

* Decisions 0 to 29 at common modes of 0.7, 0.9 and 1.1 V, ten each:
* +1 mV, +600 mV, -1 mV, -600 mV, +1 mV, +600 mV, +1 mV, -600 mV, -1 mV, +600 mV,
* which puts each small input after a large one and each large after a small, in all four
* pairs of signs. Decisions 30 to 89 ramp up from -30 mV and 90 to 149 ramp down from +30 mV,
* 1 mV a decision, at 0.9 V.
vcm cm 0 pwl(0 0.7 {change(10)} 0.7 {change(10)+2e-9} 0.9 {change(20)} 0.9 {change(20)+2e-9} 1.1
+ {change(30)} 1.1 {change(30)+2e-9} 0.9)
vdp xps cm pwl(0 0
+ {change(0)} 0 {change(0)+2e-9} {small} {change(1)} {small} {change(1)+2e-9} {large}
+ {change(2)} {large} {change(2)+2e-9} {-small} {change(3)} {-small} {change(3)+2e-9} {-large}
+ {change(4)} {-large} {change(4)+2e-9} {small} {change(5)} {small} {change(5)+2e-9} {large}
+ {change(6)} {large} {change(6)+2e-9} {small} {change(7)} {small} {change(7)+2e-9} {-large}
+ {change(8)} {-large} {change(8)+2e-9} {-small} {change(9)} {-small} {change(9)+2e-9} {large}
+ {change(10)} {large} {change(10)+2e-9} {small} {change(11)} {small} {change(11)+2e-9} {large}
+ {change(12)} {large} {change(12)+2e-9} {-small} {change(13)} {-small} {change(13)+2e-9} {-large}
+ {change(14)} {-large} {change(14)+2e-9} {small} {change(15)} {small} {change(15)+2e-9} {large}
+ {change(16)} {large} {change(16)+2e-9} {small} {change(17)} {small} {change(17)+2e-9} {-large}
+ {change(18)} {-large} {change(18)+2e-9} {-small} {change(19)} {-small} {change(19)+2e-9} {large}
+ {change(20)} {large} {change(20)+2e-9} {small} {change(21)} {small} {change(21)+2e-9} {large}
+ {change(22)} {large} {change(22)+2e-9} {-small} {change(23)} {-small} {change(23)+2e-9} {-large}
+ {change(24)} {-large} {change(24)+2e-9} {small} {change(25)} {small} {change(25)+2e-9} {large}
+ {change(26)} {large} {change(26)+2e-9} {small} {change(27)} {small} {change(27)+2e-9} {-large}
+ {change(28)} {-large} {change(28)+2e-9} {-small} {change(29)} {-small} {change(29)+2e-9} {large}
+ {change(30)} {large} {change(30)+2e-9} -15.123e-3 {change(90)} 14.875e-3
+ {change(90)+2e-9} 15.123e-3 {change(150)} -14.875e-3)
* the n side takes the same half with the opposite sign
vdn cm xns pwl(0 0
+ {change(0)} 0 {change(0)+2e-9} {small} {change(1)} {small} {change(1)+2e-9} {large}
+ {change(2)} {large} {change(2)+2e-9} {-small} {change(3)} {-small} {change(3)+2e-9} {-large}
+ {change(4)} {-large} {change(4)+2e-9} {small} {change(5)} {small} {change(5)+2e-9} {large}
+ {change(6)} {large} {change(6)+2e-9} {small} {change(7)} {small} {change(7)+2e-9} {-large}
+ {change(8)} {-large} {change(8)+2e-9} {-small} {change(9)} {-small} {change(9)+2e-9} {large}
+ {change(10)} {large} {change(10)+2e-9} {small} {change(11)} {small} {change(11)+2e-9} {large}
+ {change(12)} {large} {change(12)+2e-9} {-small} {change(13)} {-small} {change(13)+2e-9} {-large}
+ {change(14)} {-large} {change(14)+2e-9} {small} {change(15)} {small} {change(15)+2e-9} {large}
+ {change(16)} {large} {change(16)+2e-9} {small} {change(17)} {small} {change(17)+2e-9} {-large}
+ {change(18)} {-large} {change(18)+2e-9} {-small} {change(19)} {-small} {change(19)+2e-9} {large}
+ {change(20)} {large} {change(20)+2e-9} {small} {change(21)} {small} {change(21)+2e-9} {large}
+ {change(22)} {large} {change(22)+2e-9} {-small} {change(23)} {-small} {change(23)+2e-9} {-large}
+ {change(24)} {-large} {change(24)+2e-9} {small} {change(25)} {small} {change(25)+2e-9} {large}
+ {change(26)} {large} {change(26)+2e-9} {small} {change(27)} {small} {change(27)+2e-9} {-large}
+ {change(28)} {-large} {change(28)+2e-9} {-small} {change(29)} {-small} {change(29)+2e-9} {large}
+ {change(30)} {large} {change(30)+2e-9} -15.123e-3 {change(90)} 14.875e-3
+ {change(90)+2e-9} 15.123e-3 {change(150)} -14.875e-3)

rsp xps x2p 5k
rsn xns x2n 5k
xclp x2p 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcln x2n 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
cwp x2p 0 30f
cwn x2n 0 30f

* DUT

xdut x2p x2n clk y yb VDD 0 strongarm
* y drives about 10 fF of gates in the phase generator, here a MIM of that value
xcy y 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.csparam first={first} period={period} supply={vdd}
.save v(y) v(yb) v(x2p) v(x2n) v(xps) v(xns)
.tran 1n 75.15u 0 10n

.control
run
let x2d = v(x2p) - v(x2n)
let source = v(xps) - v(xns)
let decided = v(y) - v(yb)
compose signs values 1 1 (-1) (-1) 1 1 1 (-1) (-1) 1
let decisions_failed = 0
let ramps_failed = 0

* DECISIONS AFTER LARGE INPUTS

* y is read 100 ns after each decision. The kickback is the largest excursion of x2's difference
* in the 20 ns after the clock edge, from its value 1 ns before.
let wrong = 0
let kick = 0
let k = 0
while k lt 30
  let edge = first + k*period
  let read = edge + 100e-9
  let before = edge - 1e-9
  let after = edge + 20e-9
  let ydiff = 1e30
  let x0 = 1e30
  let xmax = 1e30
  let xmin = 1e30
  meas tran ydiff find decided at=$&read > /dev/null
  meas tran x0 find x2d at=$&before > /dev/null
  meas tran xmax max x2d from=$&edge to=$&after > /dev/null
  meas tran xmin min x2d from=$&edge to=$&after > /dev/null
  if ydiff gt 1e29 or x0 gt 1e29 or xmax gt 1e29 or xmin gt 1e29
    let decisions_failed = 1
  end
  let index = k - 10*floor(k/10)
  let expected = signs[$&index]
  if expected*ydiff lt 0.5*supply
    let wrong = wrong + 1
    echo decision $&k wrong: y - yb = $&ydiff
  end
  if abs(xmax - x0) gt kick
    let kick = abs(xmax - x0)
  end
  if abs(xmin - x0) gt kick
    let kick = abs(xmin - x0)
  end
  let k = k + 1
end

* OFFSET FROM THE RAMPS

* The threshold of each ramp lies halfway between the input of the first decision that turns
* over and the one before it. The offset is the mean of the two, the hysteresis their difference.
let up = 1e30
let down = 1e30
let k = 30
let previous = 1e30
while k lt 150
  let edge = first + k*period
  let read = edge + 100e-9
  let ydiff = 1e30
  let input = 1e30
  meas tran ydiff find decided at=$&read > /dev/null
  meas tran input find source at=$&edge > /dev/null
  if ydiff gt 1e29 or input gt 1e29
    let ramps_failed = 1
  end
  let high = ydiff gt 0.5*supply
  let low = ydiff lt -0.5*supply
  if k eq 30 and high
    echo the up ramp starts above the threshold
    let ramps_failed = 1
  end
  if k eq 90 and low
    echo the down ramp starts below the threshold
    let ramps_failed = 1
  end
  if k lt 90 and up gt 1e29 and high
    let up = (input + previous)/2
  end
  if k ge 90 and down gt 1e29 and low
    let down = (input + previous)/2
  end
  let previous = input
  let k = k + 1
end
if up gt 1e29 or down gt 1e29
  echo a ramp did not cross the threshold
  let ramps_failed = 1
end

* FIGURES

if decisions_failed eq 0
  let kickback_mv = 1e3*kick
  echo wrong_decisions = $&wrong
  echo kickback_mv = $&kickback_mv
else
  echo a decision could not be read
end
if ramps_failed eq 0
  let offset_mv = 1e3*(up + down)/2
  let hysteresis_mv = 1e3*(up - down)
  echo offset_mv = $&offset_mv
  echo hysteresis_mv = $&hysteresis_mv
end
.endc
.end
