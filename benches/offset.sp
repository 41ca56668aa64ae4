ml_sense offset, signed trip point of ML - VREF by bisection, one mismatch sample
.csparam vdd={vdd}

* The trip point is searched within +-range_mv. A trip point outside it fails the run rather than
* reporting the end of the range.
.param range_mv = 128
.csparam range_mv = {range_mv}
.param steps = 10
.csparam steps = {steps}

* SUPPLY AND SENSE ENABLE
vsupply vdd 0 {vdd}
vsae sae 0 pwl(0 0 0.10n 0 0.13n {vdd})

* VREF DIVIDER: 0.8 VDD behind its 16 kOhm source resistance, with its decoupling
vdivider divider 0 {0.8 * vdd}
rdivider divider vref 16k
* 10 pF is the decoupling the sizer assumes until tcam_ctrl is drawn; at 1 pF the other comparators' kickback gave a -26 mV mean.
cdecouple vref 0 10p

* DEVICE UNDER TEST: ML held at the divider's open-circuit level plus the step under test
vstep ml divider 0
xdut ml vref sae match vdd 0 ml_sense

* THE OTHER 15 WORDS ON VREF, ML AT THE MATCHED LEVEL
* One ml_sense_companion (ml_sense of tcam_16x16 with every width times 15) kicks VREF as the 15 would.
* It stays after xdut, because the kit draws mismatch in netlist order and each seed must give the DUT
* the draw it has with 15 separate companions.
.include $ROOT/build/tcam_16x16/offset.inc
vmatched matched 0 {vdd}
xcompanion matched vref sae companion vdd 0 ml_sense_companion

.control
option num_threads=1
save match
let supply_v = vdd
let low = -range_mv / 1000
let high = range_mv / 1000
let decided = 1

* Each decision leaves MATCH / VDD in the variable level and is echoed as a "decision" line for
* the characterisation to replay. Its plot is then dropped, so the vectors above stay in the const
* plot. The range and the step count keep every step exact in the six digits that $& writes.

* DECISION AT EACH END OF THE RANGE
alter vstep dc = $&low
tran 10p 1.1n
let level = match[length(match) - 1] / supply_v
set level = "$&level"
setplot const
destroy all
echo decision $&low $level
if $level > 0.2
  echo Error: MATCH is at $level VDD with ML - VREF = -$&range_mv mV, not low, so the trip point lies below the range
  let decided = 0
end
alter vstep dc = $&high
tran 10p 1.1n
let level = match[length(match) - 1] / supply_v
set level = "$&level"
setplot const
destroy all
echo decision $&high $level
if $level < 0.8
  echo Error: MATCH is at $level VDD with ML - VREF = +$&range_mv mV, not high, so the trip point lies above the range
  let decided = 0
end

* BISECTION, ONE DECISION PER TRANSIENT
if decided > 0
  repeat $&steps
    let middle = (low + high) / 2
    alter vstep dc = $&middle
    tran 10p 1.1n
    let level = match[length(match) - 1] / supply_v
    set level = "$&level"
    setplot const
    destroy all
    echo decision $&middle $level
    if $level > 0.8
      let high = middle
    else
      if $level < 0.2
        let low = middle
      else
        echo Error: MATCH is at $level VDD at the end of the decision, neither high nor low
        let decided = 0
        break
      end
    end
  end
end

if decided > 0
  let offset_mv = 500 * (low + high)
  let offset_abs_mv = abs(offset_mv)
  print offset_mv
  print offset_abs_mv
end
rusage everything
.endc
.end
