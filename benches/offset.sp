* gated comparator: signed input offset by bisection over +-64 mV in nine steps
* Each step is one reset and one evaluation at INP - INN = vos about vref; the steps go to offset_steps.dat, without mismatch those after each history to offset_HISTORY.dat, and the mismatch switch to offset_mismatch.dat, for benches/post.py.

.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param vos=0
* extra load on one output, for the load-mismatch runs
.param loadp=0 loadn=0
.param ramp={tedge/0.8}

* history 0 is none, 1 to 3 fired, 4 armed, 5 and 6 a decision
.param history=0 gates=0
.param level={history == 0 ? vref + vos/2 : history <= 3 ? vdd - 1 : history == 4 ? vdd : vref}
.param swing={history >= 5 ? overdrive : 0}
.param split={history == 0 ? vos/2 : 0}
.param moved={gates*tgate + 50p}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tgate/2 - ramp/2} {ramp} {ramp} {tgate/2 - ramp} {tgate})
vinp inp inp_step pwl(0 {level} {moved} {level} {moved + ramp} {vref + split})
vinn inn inn_step {vref - split}
cp outp 0 {cload + loadp}
cn outn 0 {cload + loadn}

* step input and decision sign after a history; the step's input is split about vref on INP and INN,
* as in the search from the operating point
estep inp_step inp_decision moved 0 0
einn inn_step 0 moved 0 0
edecision inp_decision 0 swing 0 1
vmoved moved 0 pwl(0 0 {moved} 0 {moved + ramp} 1)
vswing swing 0 pwl(0 {swing} {moved} {swing} {moved + ramp} 0)

* The control section cannot read a parameter, so the mismatch switch is brought out on a source.
vmismatch mismatch 0 {MC_MM_SWITCH}

.control
set num_threads=1
* search vectors live in the constant plot, which every later plot can see
let lo = 0
let hi = 0
let k = 0
let mid = 0
let positive = 0
let mismatch = 0
let h = 0
let gates = 0
let stop = 4n
let when = 3.9n
let fine = 0
let sign = 0
let half = 0
compose gatelist values 0 1 2 4 4 1 1
foreach name steps fired1 fired2 fired4 armed4 same other
  if const.h > 0
    let const.gates = const.gatelist[const.h]
    let const.stop = (const.gates + 1) * 4n
    let const.when = const.stop - 0.1n
    let const.fine = const.gates * 4n - 0.2n
    alterparam history = $&const.h
    alterparam gates = $&const.gates
    reset
  end
  let const.lo = -0.064
  let const.hi = 0.064
  let const.k = 0
  while const.k < 9
    let const.mid = (const.lo + const.hi) / 2
    if const.h = 0
      alterparam vos = $&const.mid
      reset
      tran 5p 4n
    else
      * zero input counts as positive
      let const.sign = 2 * (const.mid ge 0) - 1
      if const.h = 6
        let const.sign = -const.sign
      end
      * alter moves the input without a reset, which costs about as much as a cycle at 5 ps
      let const.half = const.mid / 2
      alter estep gain = $&const.half
      let const.half = -const.half
      alter einn gain = $&const.half
      alter edecision gain = $&const.sign
      * The history runs with the step limit lifted, so that the truncation error alone sets the step, and
      * the 5 ps limit returns 0.2 ns before the clock falls into the step's own reset. op sets the time
      * back to zero, because a stop set after a finished run only warns that its breakpoint lies in the past.
      op
      set nostepsizelimit
      stop when time > $&const.fine
      tran 5p $&const.stop
      delete all
      unset nostepsizelimit
      resume
    end
    meas tran vp find v(outp) at=$&const.when
    meas tran vn find v(outn) at=$&const.when
    * OUTN low: the input read as above the trip point, which therefore lies below mid
    let const.positive = vn lt vp
    echo "$&const.k $&const.mid $&vp $&vn $&const.positive" >> offset_{$name}.dat
    if const.positive
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.k = const.k + 1
  end
  if const.h = 0
    let const.mismatch = v(mismatch)[0]
    echo "mismatch $&const.mismatch" > offset_mismatch.dat
    if const.mismatch <> 0
      break
    end
  end
  let const.h = const.h + 1
end
.endc
.end
