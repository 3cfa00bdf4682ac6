* Single clock pulse capture of the schematic flop at 0.5 V

.include models.sp
.include dff_schematic.sp
.temp 25

Vsupply vpwr 0 0.5

* high pulse from CK low, low pulse from CK high
* Widths are between the 50 % points of 5 ns edges, so the flat top is 5 ns shorter.
Vclock_high clock_high 0 PULSE(0 0.5 10u 5n 5n 45n 1)
Vclock_low clock_low 0 PULSE(0.5 0 10u 5n 5n 45n 1)

Xhigh_one clock_high vpwr q_high_one vpwr 0 dff_schematic
Xhigh_zero clock_high 0 q_high_zero vpwr 0 dff_schematic
Xlow_one clock_low vpwr q_low_one vpwr 0 dff_schematic
Xlow_zero clock_low 0 q_low_zero vpwr 0 dff_schematic
Xload_high_one q_high_one load_high_one vpwr 0 inverter
Xload_high_zero q_high_zero load_high_zero vpwr 0 inverter
Xload_low_one q_low_one load_low_one vpwr 0 inverter
Xload_low_zero q_low_zero load_low_zero vpwr 0 inverter

* each flop starts holding the opposite of D
.ic v(xhigh_one.slave)=0.5 v(q_high_one)=0
.ic v(xhigh_zero.slave)=0 v(q_high_zero)=0.5
.ic v(xlow_one.master)=0 v(xlow_one.master_n)=0.5 v(xlow_one.slave)=0.5 v(q_low_one)=0
.ic v(xlow_zero.master)=0.5 v(xlow_zero.master_n)=0 v(xlow_zero.slave)=0 v(q_low_zero)=0.5

* fanout-of-four chain
Vchain chain_in 0 PULSE(0 0.5 1u 5n 5n 3u 1)
Xchain_0 chain_in chain_1 vpwr 0 inverter
Xchain_1a chain_1 chain_2 vpwr 0 inverter
Xchain_1b chain_1 chain_2b vpwr 0 inverter
Xchain_1c chain_1 chain_2c vpwr 0 inverter
Xchain_1d chain_1 chain_2d vpwr 0 inverter
Xchain_2a chain_2 chain_3 vpwr 0 inverter
Xchain_2b chain_2 chain_3b vpwr 0 inverter
Xchain_2c chain_2 chain_3c vpwr 0 inverter
Xchain_2d chain_2 chain_3d vpwr 0 inverter
Xchain_3a chain_3 chain_4 vpwr 0 inverter
Xchain_3b chain_3 chain_4b vpwr 0 inverter
Xchain_3c chain_3 chain_4c vpwr 0 inverter
Xchain_3d chain_3 chain_4d vpwr 0 inverter

.control
set num_threads=1

* fanout-of-four delay and the 50 ns pulse
let width = 50n
let top = width - 5n
alter @vclock_high[pulse] = [ 0 0.5 10u 5n 5n $&top 1 ]
alter @vclock_low[pulse] = [ 0.5 0 10u 5n 5n $&top 1 ]
tran 1n 40u 0 20n
meas tran fo4_fall trig v(chain_2) val=0.25 rise=1 targ v(chain_3) val=0.25 fall=1
meas tran fo4_rise trig v(chain_2) val=0.25 fall=1 targ v(chain_3) val=0.25 rise=1
meas tran q_high_one_end find v(q_high_one) at=39u
meas tran q_high_zero_end find v(q_high_zero) at=39u
meas tran q_low_one_end find v(q_low_one) at=39u
meas tran q_low_zero_end find v(q_low_zero) at=39u
let fo4 = (fo4_fall + fo4_rise) / 2
echo "result fo4 $&fo4"
echo "result width $&width q_high_one $&q_high_one_end q_high_zero $&q_high_zero_end q_low_one $&q_low_one_end q_low_zero $&q_low_zero_end"

* geometric bisection between 10 ns and 2.56 us, 8 steps
* Trial 0 only confirms that the upper bound captures.
* Loop state lives in the const plot, since each tran opens a new plot.
setplot const
destroy all
let high_pass = 2.56u
let high_fail = 10n
let low_pass = 2.56u
let low_fail = 10n
let high_captured = 0
let low_captured = 0
let trial = 0
while trial lt 9
  if trial eq 0
    let high_width = high_pass
    let low_width = low_pass
  else
    let high_width = sqrt(high_pass * high_fail)
    let low_width = sqrt(low_pass * low_fail)
  end
  let high_top = high_width - 5n
  let low_top = low_width - 5n
  alter @vclock_high[pulse] = [ 0 0.5 10u 5n 5n $&high_top 1 ]
  alter @vclock_low[pulse] = [ 0.5 0 10u 5n 5n $&low_top 1 ]
  tran 1n 40u 0 20n
  meas tran q_high_one_end find v(q_high_one) at=39u
  meas tran q_high_zero_end find v(q_high_zero) at=39u
  meas tran q_low_one_end find v(q_low_one) at=39u
  meas tran q_low_zero_end find v(q_low_zero) at=39u
  echo "result q_high_one $&q_high_one_end q_high_zero $&q_high_zero_end q_low_one $&q_low_one_end q_low_zero $&q_low_zero_end"
  let const.high_captured = q_high_one_end gt 0.25 and q_high_zero_end lt 0.25
  let const.low_captured = q_low_one_end gt 0.25 and q_low_zero_end lt 0.25
  setplot const
  destroy all
  echo "result trial $&trial high $&high_width captured $&high_captured low $&low_width captured $&low_captured"
  if trial gt 0
    if high_captured
      let high_pass = high_width
    else
      let high_fail = high_width
    end
    if low_captured
      let low_pass = low_width
    else
      let low_fail = low_width
    end
  end
  let trial = trial + 1
end
echo "result minimum high $&high_pass low $&low_pass"
.endc
.end
