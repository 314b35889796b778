artpga operating points of every amplifier, bias and switch device over gains, output levels and chopper polarities

.param iref=1u
.param polarity=0
.param gain0=0
.param gain1=0
.param vtarget=1.3

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM
* VIN is chosen so that VOUT settles at vtarget at the selected gain.
Vsig sig 0 {vref + (vtarget - vref) / ((1 + gain0) * (1 + 3 * gain1))}
Rsig sig vin 10k

* GAIN PINS THROUGH 1 KOHM
Vg0 g0s 0 {gain0 * vdd}
Vg0b g0bs 0 {(1 - gain0) * vdd}
Vg1 g1s 0 {gain1 * vdd}
Vg1b g1bs 0 {(1 - gain1) * vdd}
Rg0 g0s g0 1k
Rg0b g0bs g0b 1k
Rg1 g1s g1 1k
Rg1b g1bs g1b 1k

* CHOP PINS THROUGH 1 KOHM
* polarity 0 holds CHOP low and CHOPB high, polarity 1 the reverse
Vchop chops 0 {polarity * vdd}
Vchopb chopbs 0 {(1 - polarity) * vdd}
Rchop chops chop 1k
Rchopb chopbs chopb 1k

* DEVICE AND ADC LOAD
.include spice/artpga.spice
Xdut vdd vss iref vref vin g0 g0b g1 g1b chop chopb vout artpga
Cadc vout vss 2p

* NODE COPIES
* The extracted cells lose the device names but keep the net names, so the margin is read
* from a replica of each device that is biased at the DUT's node voltages. Replica sizes
* follow the schematics and must change with them; the current balance below catches a
* stale one.
Eout out 0 vout 0 1
Etap tap 0 xdut.tap 0 1
Efb fb 0 xdut.fb 0 1
Evbn vbn 0 xdut.xcore.vbn 0 1
Eiref bias_iref 0 iref 0 1
Echop gate_chop 0 chop 0 1
Echopb gate_chopb 0 chopb 0 1
Eg0 gate_g0 0 g0 0 1
Eg0b gate_g0b 0 g0b 0 1
Eg1 gate_g1 0 g1 0 1
Eg1b gate_g1b 0 g1b 0 1

Eota_filtered ota_filtered 0 xdut.xcore.xota.filtered 0 1
Eota_gate1 ota_gate1 0 xdut.xcore.xota.gate1 0 1
Eota_gate2 ota_gate2 0 xdut.xcore.xota.gate2 0 1
Eota_d1 ota_d1 0 xdut.xcore.xota.d1 0 1
Eota_d2 ota_d2 0 xdut.xcore.xota.d2 0 1
Eota_mirror ota_mirror 0 xdut.xcore.xota.mirror 0 1
Eota_first ota_first 0 xdut.xcore.xota.first 0 1
Eota_tail ota_tail 0 xdut.xcore.xota.tail 0 1
Eota_zero ota_zero 0 xdut.xcore.xota.zero 0 1
Eota_rzgate ota_rzgate 0 xdut.xcore.xota.rzgate 0 1
Eota_replica ota_replica 0 xdut.xcore.xota.replica 0 1

Ebuffer_gate1 buffer_gate1 0 xdut.xcore.xbuffer.gate1 0 1
Ebuffer_gate2 buffer_gate2 0 xdut.xcore.xbuffer.gate2 0 1
Ebuffer_d1 buffer_d1 0 xdut.xcore.xbuffer.d1 0 1
Ebuffer_d2 buffer_d2 0 xdut.xcore.xbuffer.d2 0 1
Ebuffer_mirror buffer_mirror 0 xdut.xcore.xbuffer.mirror 0 1
Ebuffer_first buffer_first 0 xdut.xcore.xbuffer.first 0 1
Ebuffer_tail buffer_tail 0 xdut.xcore.xbuffer.tail 0 1

Eladder_t4 ladder_t4 0 xdut.xcore.xladder.t4 0 1
Eladder_t2 ladder_t2 0 xdut.xcore.xladder.t2 0 1
Eladder_t1 ladder_t1 0 xdut.xcore.xladder.t1 0 1
Eladder_pa ladder_pa 0 xdut.xcore.xladder.pa 0 1
Eladder_pb ladder_pb 0 xdut.xcore.xladder.pb 0 1

* OTA REPLICAS
Xota_m1 ota_d1 ota_gate1 ota_tail vss sg13_hv_nmos w=20u l=2u ng=2 ; XM1
Xota_m2 ota_d2 ota_gate2 ota_tail vss sg13_hv_nmos w=20u l=2u ng=2 ; XM2
Xota_m3 ota_d1 ota_mirror vdd vdd sg13_hv_pmos w=16u l=1.2u ng=2 ; XM3
Xota_m4 ota_d2 ota_mirror vdd vdd sg13_hv_pmos w=16u l=1.2u ng=2 ; XM4
Xota_m5 ota_tail vbn vss vss sg13_hv_nmos w=16u l=4u ng=8 ; XM5
Xota_m6 out ota_first vdd vdd sg13_hv_pmos w=80u l=1.2u ng=5 ; XM6
Xota_m7 out vbn vss vss sg13_hv_nmos w=40u l=4u ng=20 ; XM7
Xota_m8 ota_replica ota_replica vdd vdd sg13_hv_pmos w=8u l=1.2u ng=1 ; XM8
Xota_m9 ota_rzgate ota_rzgate ota_replica vdd sg13_hv_pmos w=8u l=1.2u ng=1 ; XM9
Xota_m10 ota_rzgate vbn vss vss sg13_hv_nmos w=4u l=4u ng=2 ; XM10
Xota_mrz ota_first ota_rzgate ota_zero vdd sg13_hv_pmos w=40u l=1.2u ng=4 ; XMrz

Xn_ota_inn1 tap gate_chopb ota_gate1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNinn1
Xp_ota_inn1 tap gate_chop ota_gate1 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPinn1
Xn_ota_inp2 ota_filtered gate_chopb ota_gate2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNinp2
Xp_ota_inp2 ota_filtered gate_chop ota_gate2 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPinp2
Xn_ota_inp1 ota_filtered gate_chop ota_gate1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNinp1
Xp_ota_inp1 ota_filtered gate_chopb ota_gate1 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPinp1
Xn_ota_inn2 tap gate_chop ota_gate2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNinn2
Xp_ota_inn2 tap gate_chopb ota_gate2 vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPinn2
Xn_ota_diode1 ota_d1 gate_chopb ota_mirror vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNdiode1
Xp_ota_diode1 ota_d1 gate_chop ota_mirror vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPdiode1
Xn_ota_diode2 ota_d2 gate_chop ota_mirror vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNdiode2
Xp_ota_diode2 ota_d2 gate_chopb ota_mirror vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPdiode2
Xn_ota_out2 ota_d2 gate_chopb ota_first vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNout2
Xp_ota_out2 ota_d2 gate_chop ota_first vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPout2
Xn_ota_out1 ota_d1 gate_chop ota_first vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNout1
Xp_ota_out1 ota_d1 gate_chopb ota_first vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPout1

* BUFFER REPLICAS
Xbuffer_m1 buffer_d1 buffer_gate1 buffer_tail vss sg13_hv_nmos w=24u l=1.5u ng=2 ; XM1
Xbuffer_m2 buffer_d2 buffer_gate2 buffer_tail vss sg13_hv_nmos w=24u l=1.5u ng=2 ; XM2
Xbuffer_m3 buffer_d1 buffer_mirror vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; XM3
Xbuffer_m4 buffer_d2 buffer_mirror vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; XM4
Xbuffer_m5 buffer_tail vbn vss vss sg13_hv_nmos w=16u l=4u ng=8 ; XM5
Xbuffer_m6 fb buffer_first vdd vdd sg13_hv_pmos w=40u l=0.5u ng=5 ; XM6
Xbuffer_m7 fb vbn vss vss sg13_hv_nmos w=40u l=4u ng=20 ; XM7

Xn_buffer_in1 fb gate_chopb buffer_gate1 vss sg13_hv_nmos w=1u l=0.45u ; XNin1
Xp_buffer_in1 fb gate_chop buffer_gate1 vdd sg13_hv_pmos w=3u l=0.45u ; XPin1
Xn_buffer_in2 out gate_chopb buffer_gate2 vss sg13_hv_nmos w=1u l=0.45u ; XNin2
Xp_buffer_in2 out gate_chop buffer_gate2 vdd sg13_hv_pmos w=3u l=0.45u ; XPin2
Xn_buffer_swap1 out gate_chop buffer_gate1 vss sg13_hv_nmos w=1u l=0.45u ; XNswap1
Xp_buffer_swap1 out gate_chopb buffer_gate1 vdd sg13_hv_pmos w=3u l=0.45u ; XPswap1
Xn_buffer_swap2 fb gate_chop buffer_gate2 vss sg13_hv_nmos w=1u l=0.45u ; XNswap2
Xp_buffer_swap2 fb gate_chopb buffer_gate2 vdd sg13_hv_pmos w=3u l=0.45u ; XPswap2
Xn_buffer_diode1 buffer_d1 gate_chopb buffer_mirror vss sg13_hv_nmos w=0.3u l=0.45u ; XNdiode1
Xp_buffer_diode1 buffer_d1 gate_chop buffer_mirror vdd sg13_hv_pmos w=0.6u l=0.45u ; XPdiode1
Xn_buffer_diode2 buffer_d2 gate_chop buffer_mirror vss sg13_hv_nmos w=0.3u l=0.45u ; XNdiode2
Xp_buffer_diode2 buffer_d2 gate_chopb buffer_mirror vdd sg13_hv_pmos w=0.6u l=0.45u ; XPdiode2
Xn_buffer_out2 buffer_d2 gate_chopb buffer_first vss sg13_hv_nmos w=0.3u l=0.45u ; XNout2
Xp_buffer_out2 buffer_d2 gate_chop buffer_first vdd sg13_hv_pmos w=0.6u l=0.45u ; XPout2
Xn_buffer_out1 buffer_d1 gate_chop buffer_first vss sg13_hv_nmos w=0.3u l=0.45u ; XNout1
Xp_buffer_out1 buffer_d1 gate_chopb buffer_first vdd sg13_hv_pmos w=0.6u l=0.45u ; XPout1

* BIAS REPLICA
Xbias_ref bias_iref bias_iref vss vss sg13_hv_nmos w=8u l=4u ng=4 ; XMref

* LADDER SWITCH REPLICAS
Xn_ladder_top fb gate_g0b ladder_pa vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNtop
Xp_ladder_top fb gate_g0 ladder_pa vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPtop
Xn_ladder_t4 ladder_t4 gate_g0 ladder_pa vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNt4
Xp_ladder_t4 ladder_t4 gate_g0b ladder_pa vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPt4
Xn_ladder_t2 ladder_t2 gate_g0b ladder_pb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNt2
Xp_ladder_t2 ladder_t2 gate_g0 ladder_pb vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPt2
Xn_ladder_t1 ladder_t1 gate_g0 ladder_pb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNt1
Xp_ladder_t1 ladder_t1 gate_g0b ladder_pb vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPt1
Xn_ladder_a ladder_pa gate_g1b tap vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNa
Xp_ladder_a ladder_pa gate_g1 tap vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPa
Xn_ladder_b ladder_pb gate_g1 tap vss sg13_hv_nmos w=1u l=0.45u ng=1 ; XNb
Xp_ladder_b ladder_pb gate_g1b tap vdd sg13_hv_pmos w=3u l=0.45u ng=1 ; XPb

.options method=gear reltol=1e-4

.control
* DEVICE LISTS
set nmos = ( ota_m1 ota_m2 ota_m5 ota_m7 ota_m10 buffer_m1 buffer_m2 buffer_m5 buffer_m7 bias_ref )
set pmos = ( ota_m3 ota_m4 ota_m6 ota_m8 ota_m9 buffer_m3 buffer_m4 buffer_m6 )
set switches = ( ota_inn1 ota_inp2 ota_inp1 ota_inn2 ota_diode1 ota_diode2 ota_out1 ota_out2 buffer_in1 buffer_in2 buffer_swap1 buffer_swap2 buffer_diode1 buffer_diode2 buffer_out1 buffer_out2 ladder_top ladder_t4 ladder_t2 ladder_t1 ladder_a ladder_b )

* The two results stay at the failing sentinel unless all 16 operating points solve with
* VOUT at its target and every replica agrees with the DUT (currents balance at each node,
* closed switches drop no voltage). A stale replica size or a net missing from an
* extraction fails the row.
let sentinel = -1000
let margin_worst = sentinel
let tg_overdrive_worst = sentinel
let least_margin = 1e6
let least_overdrive = 1e6
let balance_worst = 0
let switch_drop_worst = 0
let vout_error_worst = 0
let rz_vds_worst = 0
let solved = 0
let unread = 0
let worst_gain = 0
let worst_vout = 0
let worst_polarity = -1
set worst_device = none
foreach device $nmos $pmos
  let margin_$device = 1e6
end
foreach switch $switches
  let overdrive_$switch = 1e6
end

* SWEEP
foreach chop 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      foreach tenths 13 26
        let target = $tenths / 10
        alterparam polarity = $chop
        alterparam gain1 = $bit1
        alterparam gain0 = $bit0
        alterparam vtarget = $&target
        reset
        destroy all
        op
        * A failed op leaves no plot behind, so the current plot is still const.
        strcmp compare $curplot const
        if $compare eq 0
          echo "operating point failed at polarity $chop, gain bits $bit1 $bit0, VOUT $&target V"
        else
          let solved = solved + 1
          let gain = (1 + $bit0) * (1 + 3 * $bit1)
          let vout_error = 1e3 * abs(v(vout) - target)
          if vout_error > vout_error_worst
            let vout_error_worst = vout_error
          end
          * NaN compares false, so an unreadable value lands in the else branch.
          if vout_error < 1e5
          else
            let unread = unread + 1
          end

          * saturation margins
          foreach device $nmos
            let margin = 1e3 * (abs(@n.x{$device}.nsg13_hv_nmos[vds]) - @n.x{$device}.nsg13_hv_nmos[vdss])
            let current = @n.x{$device}.nsg13_hv_nmos[ids]
            let id_$device = current
            if abs(margin) < 1e5
              if margin < margin_$device
                let margin_$device = margin
              end
              if margin < least_margin
                let least_margin = margin
                let worst_gain = gain
                let worst_vout = target
                let worst_polarity = $chop
                set worst_device = $device
              end
            else
              let unread = unread + 1
            end
          end
          foreach device $pmos
            let margin = 1e3 * (abs(@n.x{$device}.nsg13_hv_pmos[vds]) - @n.x{$device}.nsg13_hv_pmos[vdss])
            let current = @n.x{$device}.nsg13_hv_pmos[ids]
            let id_$device = current
            if abs(margin) < 1e5
              if margin < margin_$device
                let margin_$device = margin
              end
              if margin < least_margin
                let least_margin = margin
                let worst_gain = gain
                let worst_vout = target
                let worst_polarity = $chop
                set worst_device = $device
              end
            else
              let unread = unread + 1
            end
          end

          * XMrz is meant to be in triode, so its VDS is recorded but not counted.
          let rz_vds = 1e3 * abs(@n.xota_mrz.nsg13_hv_pmos[vds])
          if rz_vds > rz_vds_worst
            let rz_vds_worst = rz_vds
          end

          * replica currents against the DUT's nodes
          * FB is left out, because the ladder current also leaves it.
          let inflow = vector(10)
          let outflow = vector(10)
          let inflow[0] = id_ota_m1 + id_ota_m2
          let outflow[0] = id_ota_m5
          let inflow[1] = id_ota_m3
          let outflow[1] = id_ota_m1
          let inflow[2] = id_ota_m4
          let outflow[2] = id_ota_m2
          let inflow[3] = id_ota_m6
          let outflow[3] = id_ota_m7
          let inflow[4] = id_ota_m8
          let outflow[4] = id_ota_m9
          let inflow[5] = id_ota_m9
          let outflow[5] = id_ota_m10
          let inflow[6] = id_buffer_m1 + id_buffer_m2
          let outflow[6] = id_buffer_m5
          let inflow[7] = id_buffer_m3
          let outflow[7] = id_buffer_m1
          let inflow[8] = id_buffer_m4
          let outflow[8] = id_buffer_m2
          let inflow[9] = @iref[dc]
          let outflow[9] = id_bias_ref
          let balance_pct = vecmax(100 * abs(inflow - outflow) / (abs(outflow) + 1e-12))
          if balance_pct > balance_worst
            let balance_worst = balance_pct
          end
          if balance_pct < 1e5
          else
            let unread = unread + 1
          end

          * closed switches
          if $chop eq 0
            set closed = ( ota_inn1 ota_inp2 ota_diode1 ota_out2 buffer_in1 buffer_in2 buffer_diode1 buffer_out2 )
          else
            set closed = ( ota_inp1 ota_inn2 ota_diode2 ota_out1 buffer_swap1 buffer_swap2 buffer_diode2 buffer_out1 )
          end
          if $bit1 eq 0
            if $bit0 eq 0
              set taps = ( ladder_top ladder_a )
            else
              set taps = ( ladder_t4 ladder_a )
            end
          else
            if $bit0 eq 0
              set taps = ( ladder_t2 ladder_b )
            else
              set taps = ( ladder_t1 ladder_b )
            end
          end
          * PSP reports vgt = VGS - VTH positive for a conducting PMOS as well.
          foreach switch $closed $taps
            let overdrive = 1e3 * @n.xn_{$switch}.nsg13_hv_nmos[vgt]
            let pmos_overdrive = 1e3 * @n.xp_{$switch}.nsg13_hv_pmos[vgt]
            if pmos_overdrive > overdrive
              let overdrive = pmos_overdrive
            end
            let drop = 1e3 * abs(@n.xn_{$switch}.nsg13_hv_nmos[vds])
            if drop > switch_drop_worst
              let switch_drop_worst = drop
            end
            if abs(overdrive) < 1e5
              if overdrive < overdrive_$switch
                let overdrive_$switch = overdrive
              end
              if overdrive < least_overdrive
                let least_overdrive = overdrive
              end
            else
              let unread = unread + 1
            end
          end
        end
      end
    end
  end
end

* RESULTS
foreach device $nmos $pmos
  let value = margin_$device
  echo "margin_{$device}_mv = $&value"
end
foreach switch $switches
  let value = overdrive_$switch
  echo "tg_overdrive_{$switch}_mv = $&value"
end
echo "vds_ota_mrz_mv = $&rz_vds_worst"
echo "replica_balance_worst_pct = $&balance_worst"
echo "switch_drop_worst_mv = $&switch_drop_worst"
echo "vout_error_worst_mv = $&vout_error_worst"
echo "solved_points = $&solved"

if solved = 16 & unread = 0 & vout_error_worst < 20 & balance_worst < 2 & switch_drop_worst < 5
  let margin_worst = least_margin
  let tg_overdrive_worst = least_overdrive
else
  echo "operating points not trusted, results held at the sentinel"
end
echo "least margin in $worst_device at gain $&worst_gain, VOUT $&worst_vout V, polarity $&worst_polarity"
echo "margin_worst_gain = $&worst_gain"
echo "margin_worst_vout_v = $&worst_vout"
echo "margin_worst_polarity = $&worst_polarity"
echo "margin_worst_mv = $&margin_worst"
echo "tg_overdrive_worst_mv = $&tg_overdrive_worst"
.endc
.end
