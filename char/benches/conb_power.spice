* ----------------------------------------------------------------------
* conb_power.spice   Power-up of conb_1 and its rival from four starts
* ----------------------------------------------------------------------

* The rival is the cross-coupled pair of sizing/rivals/conb_pair.sch, which
* has no layout, so its copies run on the schematic netlist that make
* writes from it
.include $ROOT/build/rivals/conb_pair.spice

* Gear integration, since the trapezoidal rule rings on outputs of a few
* femtofarads held by a device fully on once the step reaches microseconds
.option method=gear

* ----------------------------------------------------------------------
* Supplies of the four starts
* ----------------------------------------------------------------------

* wrong   supply on from the start, outputs and gates at the wrong rails
* fast    rise from rest in 10 us
* slow    rise from rest in 10 ms
* brown   on in 10 us, down to 0.4 V at 1 ms for 4 ms, back at 5.02 ms
Vwrong  wrong_supply  0  {vdd}
Vfast   fast_supply   0  PWL(0 0 10u {vdd})
Vslow   slow_supply   0  PWL(0 0 10m {vdd})
Vbrown  brown_supply  0  PWL(0 0 10u {vdd} 1m {vdd} 1.01m 0.4 5.01m 0.4 5.02m {vdd})

* ----------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------

Xwrong_cell   wrong_supply 0 wrong_supply 0 wrong_cell_hi  wrong_cell_lo  caloxa__conb_1
Xfast_cell    fast_supply  0 fast_supply  0 fast_cell_hi   fast_cell_lo   caloxa__conb_1
Xslow_cell    slow_supply  0 slow_supply  0 slow_cell_hi   slow_cell_lo   caloxa__conb_1
Xbrown_cell   brown_supply 0 brown_supply 0 brown_cell_hi  brown_cell_lo  caloxa__conb_1
Xwrong_rival  wrong_supply 0 wrong_supply 0 wrong_rival_hi wrong_rival_lo conb_pair
Xfast_rival   fast_supply  0 fast_supply  0 fast_rival_hi  fast_rival_lo  conb_pair
Xslow_rival   slow_supply  0 slow_supply  0 slow_rival_hi  slow_rival_lo  conb_pair
Xbrown_rival  brown_supply 0 brown_supply 0 brown_rival_hi brown_rival_lo conb_pair

* Two more copies start from the fast ramp with HI sourcing and LO sinking
* 10 uA, each in a copy of its own. When cold the holders reach their rails
* only by subthreshold current, so these read the outputs 1 ms after the
* ramp rather than at an operating point.
Xhigh_cell    fast_supply  0 fast_supply  0 load_hi        free_lo        caloxa__conb_1
Ihigh         load_hi      0 10u
Xlow_cell     fast_supply  0 fast_supply  0 free_hi        load_lo        caloxa__conb_1
Ilow          fast_supply  load_lo 10u

* The wrong start holds every node of each copy at its wrong rail for the
* first operating point and then lets go
.ic v(wrong_cell_hi)=0 v(wrong_cell_lo)={vdd}
+   v(xwrong_cell.hold_low)={vdd} v(xwrong_cell.hold_high)=0
+   v(wrong_rival_hi)=0 v(wrong_rival_lo)={vdd}

* ----------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------

* A copy is settled while HI is above 90 percent and LO below 10 percent
* of its supply. Its figure is the time from the end of its supply's last
* edge to the last unsettled step, or 0 if it was settled by then. A copy
* still unsettled at the end of the run, or with an output more than 1 mV
* from its rail there, prints no figure, so that its row fails as not
* measured.
.control
save all
tran 10n 12m 0 1u
let final = length(time) - 1

* Loaded outputs 1 ms after the fast ramp
meas tran hi_loaded find v(load_hi) at=1.01e-3
meas tran lo_loaded find v(load_lo) at=1.01e-3
meas tran supply_loaded find v(fast_supply) at=1.01e-3
let hi_drop_mv = (supply_loaded - hi_loaded) * 1e3
let lo_rise_mv = lo_loaded * 1e3
print hi_drop_mv
print lo_rise_mv

* wrong start
let edge = 0
foreach design cell rival
  let supply = v(wrong_supply)
  let unsettled = (v(wrong_{$design}_hi) lt 0.9 * supply) or (v(wrong_{$design}_lo) gt 0.1 * supply)
  let lag = vecmax(time * unsettled) - edge
  if lag lt 0
    let lag = 0
  end
  let hi_short = supply[final] - v(wrong_{$design}_hi)[final]
  let lo_high = v(wrong_{$design}_lo)[final]
  if unsettled[final] eq 0 and hi_short lt 1e-3 and lo_high lt 1e-3
    let wrong_{$design}_settle_us = 1e6 * lag
    print wrong_{$design}_settle_us
  else
    echo "wrong_{$design} unsettled or off its rails at the end of the run"
  end
end

* fast start
let edge = 10e-6
foreach design cell rival
  let supply = v(fast_supply)
  let unsettled = (v(fast_{$design}_hi) lt 0.9 * supply) or (v(fast_{$design}_lo) gt 0.1 * supply)
  let lag = vecmax(time * unsettled) - edge
  if lag lt 0
    let lag = 0
  end
  let hi_short = supply[final] - v(fast_{$design}_hi)[final]
  let lo_high = v(fast_{$design}_lo)[final]
  if unsettled[final] eq 0 and hi_short lt 1e-3 and lo_high lt 1e-3
    let fast_{$design}_settle_us = 1e6 * lag
    print fast_{$design}_settle_us
  else
    echo "fast_{$design} unsettled or off its rails at the end of the run"
  end
end

* slow start
let edge = 10e-3
foreach design cell rival
  let supply = v(slow_supply)
  let unsettled = (v(slow_{$design}_hi) lt 0.9 * supply) or (v(slow_{$design}_lo) gt 0.1 * supply)
  let lag = vecmax(time * unsettled) - edge
  if lag lt 0
    let lag = 0
  end
  let hi_short = supply[final] - v(slow_{$design}_hi)[final]
  let lo_high = v(slow_{$design}_lo)[final]
  if unsettled[final] eq 0 and hi_short lt 1e-3 and lo_high lt 1e-3
    let slow_{$design}_settle_us = 1e6 * lag
    print slow_{$design}_settle_us
  else
    echo "slow_{$design} unsettled or off its rails at the end of the run"
  end
end

* brown start
let edge = 5.02e-3
foreach design cell rival
  let supply = v(brown_supply)
  let unsettled = (v(brown_{$design}_hi) lt 0.9 * supply) or (v(brown_{$design}_lo) gt 0.1 * supply)
  let lag = vecmax(time * unsettled) - edge
  if lag lt 0
    let lag = 0
  end
  let hi_short = supply[final] - v(brown_{$design}_hi)[final]
  let lo_high = v(brown_{$design}_lo)[final]
  if unsettled[final] eq 0 and hi_short lt 1e-3 and lo_high lt 1e-3
    let brown_{$design}_settle_us = 1e6 * lag
    print brown_{$design}_settle_us
  else
    echo "brown_{$design} unsettled or off its rails at the end of the run"
  end
end
.endc
.end
