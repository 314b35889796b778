artpga_ladder block testbench

.param iref = 1u
.param vtop = 2.6
.param equal_ends = 0
.param code0 = 0
.param code1 = 0
.param acdrive = 1
.param actest = 0

* SUPPLIES AND BIAS
.include spice/artpga_bias.spice
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Iref vdd iref {iref}
Xbias vss iref vbn artpga_bias

* LADDER ENDS
Vtop top 0 dc {vtop} ac {acdrive}
Vfoot foot 0 dc {vref + equal_ends * (vtop - vref)}

* GAIN BITS
Vg0 g0_drive 0 {vdd*code0}
Vg0b g0b_drive 0 {vdd*(1-code0)}
Vg1 g1_drive 0 {vdd*code1}
Vg1b g1b_drive 0 {vdd*(1-code1)}
Rg0 g0_drive g0 1k
Rg0b g0b_drive g0b 1k
Rg1 g1_drive g1 1k
Rg1b g1b_drive g1b 1k

* OTA INPUT ESTIMATE AND TEST CURRENT
Ctap tap 0 0.1p
Itest 0 tap dc 0 ac {actest}

Xdut vdd vss top foot g0 g0b g1 g1b tap artpga_ladder

.control
foreach gain 1 2 4 8

  * CODE AND SELECTED TAP
  if $gain eq 1
    alterparam code0 = 0
    alterparam code1 = 0
    set node = top
  end
  if $gain eq 2
    alterparam code0 = 1
    alterparam code1 = 0
    set node = xdut.t4
  end
  if $gain eq 4
    alterparam code0 = 0
    alterparam code1 = 1
    set node = xdut.t2
  end
  if $gain eq 8
    alterparam code0 = 1
    alterparam code1 = 1
    set node = xdut.t1
  end

  * DC RATIO
  alterparam vtop = 2.6
  alterparam equal_ends = 0
  alterparam acdrive = 1
  alterparam actest = 0
  reset
  op
  let ratio = (v(tap) - v(foot)) / (v(top) - v(foot))
  let ratio_error = 100 * (ratio * $gain - 1)
  let ifoot = 1e6 * i(vfoot)
  * The 1 TOhm rshunt on every node adds about 200 pA to this figure.
  let ileak = 1e12 * (-i(vtop) - i(vfoot))
  set ratio_value = $&ratio
  echo "ratio_g{$gain} = $&ratio"
  echo "ratio_error_g{$gain}_pct = $&ratio_error"
  echo "ileak_g{$gain}_pa = $&ileak"
  if $gain eq 1
    echo "ifoot_ua = $&ifoot"
  end

  * AC RATIO AND LOAD ON TOP
  * One point a run, because .meas would print its own lines among the figures.
  foreach frequency_point 300k 1.4meg 2meg 3meg 10meg 20meg
    ac lin 1 $frequency_point $frequency_point
    let error = 100 * (mag(v(tap)) / $ratio_value - 1)
    let phase = 180 / pi * ph(v(tap))
    let ctop = -1e15 * imag(i(vtop)) / (2 * pi * frequency)
    if frequency eq 300e3
      echo "ac_error_g{$gain}_300k_pct = $&error"
      echo "ac_phase_g{$gain}_300k_deg = $&phase"
    end
    if frequency eq 1.4e6
      echo "ac_error_g{$gain}_1m4_pct = $&error"
      echo "ac_phase_g{$gain}_1m4_deg = $&phase"
    end
    if frequency eq 2e6
      echo "ctop_g{$gain}_2m_ff = $&ctop"
    end
    if frequency eq 3e6
      echo "ac_error_g{$gain}_3m_pct = $&error"
      echo "ac_phase_g{$gain}_3m_deg = $&phase"
    end
    if frequency eq 10e6
      echo "ac_error_g{$gain}_10m_pct = $&error"
      echo "ac_phase_g{$gain}_10m_deg = $&phase"
    end
    if frequency eq 20e6
      echo "ctop_g{$gain}_20m_ff = $&ctop"
    end
  end

  * ON-RESISTANCE
  * Both ladder ends sit at the tap voltage, so the whole tree is biased there and the
  * test current sees the selected path alone.
  alterparam equal_ends = 1
  alterparam acdrive = 0
  alterparam actest = 1
  foreach tap_voltage 1.3 1.8 2.6
    alterparam vtop = $tap_voltage
    reset
    ac lin 1 1k 1k
    let ron = 1e-3 * mag(v(tap) - v($node))
    if $tap_voltage eq 1.3
      echo "ron_g{$gain}_1v3_kohm = $&ron"
    end
    if $tap_voltage eq 1.8
      echo "ron_g{$gain}_1v8_kohm = $&ron"
    end
    if $tap_voltage eq 2.6
      echo "ron_g{$gain}_2v6_kohm = $&ron"
    end
  end

end
.endc

.end
