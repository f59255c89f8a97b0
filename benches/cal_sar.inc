* cal_sar.inc: the start-up search of rtl/tacryn_cal.sv on the trial of cal_trial.inc
* (design argument: doc/benches_sampled.md, section cal_trial.inc and cal_sar.inc)
* Before it: set cal_temps = ( T1 [T2] ). After it: code_a ok_a (first temperature), code_b ok_b
* (second; -1 with one), trow and trow_s (the row's temperature; the option temp of the last trial stays).
.control
* every vector before the first analysis (const plot: each trial's plot sees it)
let cal_half = vddc / 2
let code_a = -1
let code_b = -1
let ok_a = -1
let ok_b = -1
let ans = 0
let bitp = 2
let check = 0
let ok = 1
let more = 1
let nt = 0
let kt = 0
let w = 1
let tcode = 0
let flip = 0
let b0 = 0
let b1 = 0
let b2 = 0
let trow = 0
* the row's temperature, before the search changes it
op
let trow = v(tprobe)
set trow_s = $&trow
foreach tc $cal_temps
  let ans = 0
  let bitp = 2
  let check = 0
  let ok = 1
  let more = 1
  let nt = 0
  while more eq 1
    * SAR: answer bit bitp under test; ans holds the decided bits; trial code = ans | ones below
    let w = 1
    if bitp eq 1
      let w = 2
    end
    if bitp eq 2
      let w = 4
    end
    let tcode = ans + w - 1
    if check eq 1
      let tcode = 7
    end
    * the sources are the complements of the code's bits (inverter drivers)
    let b0 = (1 - tcode % 2) * vddc
    let b1 = (1 - floor(tcode / 2) % 2) * vddc
    let b2 = (1 - floor(tcode / 4)) * vddc
    alter vc0 = $&b0
    alter vc1 = $&b1
    alter vc2 = $&b2
    option temp = $tc
    tran 0.2n $trial_stop 0 $trial_max
    meas tran v_cmp find v(cmp) at=$trial_take
    let flip = 0
    if v_cmp gt cal_half
      let flip = 1
    end
    echo "trial temp $tc code $&tcode flip $&flip"
    let nt = nt + 1
    if check eq 1
      let ok = 1 - flip
      let more = 0
    else
      if flip eq 1
        let ans = ans + w
      end
      if bitp eq 0
        if ans eq 7
          let check = 1
        else
          let more = 0
        end
      else
        let bitp = bitp - 1
      end
    end
    if nt gt 4
      let more = 0
    end
  end
  if kt eq 0
    let code_a = ans
    let ok_a = ok
  else
    let code_b = ans
    let ok_b = ok
  end
  let kt = kt + 1
end
.endc
