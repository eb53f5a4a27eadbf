injector packet over fixed-seed mismatch samples at tt, 27 C, 1.80 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.option gmin=1e-15 chgtol=1e-19
.param supply=1.8
.include strip.spice

.control
set num_threads=1
let electron = 1.602176634e-19

* sizing steps 3, 8 and 12 of the corner decks, 30 seeds each and 100 for the chosen size
compose design_w1 values 1.0 1.0 0.42
compose design_l values 0.25 0.5 0.5
compose design_vb1 values 0.55 0.45 0.5
compose design_vb2 values 0.192 0.278 0.3
compose design_step values 3 8 12
compose design_seeds values 30 30 100
let packet = vector(100)
let design = 0
let seed = 1

while design < length(design_w1)
  let value = design_w1[design]
  alterparam w1 = $&value
  let value = design_l[design]
  alterparam l = $&value
  let value = design_vb1[design]
  alterparam vb1 = $&value
  let value = design_vb2[design]
  alterparam vb2 = $&value
  let seed = 1
  while seed <= design_seeds[design]
    setseed $&seed
    reset
    tran 0.02n 200n
    meas tran charge integ i(vint) from=100n to=200n
    let const.packet[seed - 1] = charge/electron
    let seed = seed + 1
  end

  let count = design_seeds[design]
  let number = design_step[design]
  let samples = packet[0,count - 1]
  let average = mean(samples)
  let sigma = sqrt(mean((samples - average)^2)*count/(count - 1))
  let ratio = sigma/average*100
  echo "step $&number: samples = $&count q0_mean_e = $&average q0_sigma_e = $&sigma sigma_pct = $&ratio"
  if count > 30
    let first = packet[0,29]
    let average = mean(first)
    let sigma = sqrt(mean((first - average)^2)*30/29)
    let ratio = sigma/average*100
    echo "step $&number: samples = 30 q0_mean_e = $&average q0_sigma_e = $&sigma sigma_pct = $&ratio"
  end
  let design = design + 1
end
.endc
.end
