artpga saturation margins of the OTA and buffer at both ends of the output range

.param iref=1u
.param polarity=0
.param vtarget=1.3

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Iref vdd iref {iref}

* INPUT THROUGH 10 KOHM, GAIN 1
Vsig sig 0 {vtarget}
Rsig sig vin 10k
Vg0 g0s 0 0
Vg0b g0bs 0 {vdd}
Vg1 g1s 0 0
Vg1b g1bs 0 {vdd}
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

.options method=gear reltol=1e-4

.control
* Margin is |vds| minus vdsat in mV, positive in saturation. Device names need --schematic.
let margin_worst = 1e6
foreach tenths 13 26
  let target = $tenths / 10
  alterparam vtarget = $&target
  reset
  op
  foreach block xota xbuffer
    foreach device xm1 xm2 xm5 xm7
      let margin = 1e3 * (abs(@n.xdut.xcore.{$block}.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.{$block}.{$device}.nsg13_hv_nmos[vdss]))
      let current = 1e6 * abs(@n.xdut.xcore.{$block}.{$device}.nsg13_hv_nmos[ids])
      echo "margin_{$block}_{$device}_vout{$tenths}_mv = $&margin"
      echo "id_{$block}_{$device}_vout{$tenths}_ua = $&current"
      if margin < margin_worst
        let margin_worst = margin
      end
    end
    foreach device xm3 xm4 xm6
      let margin = 1e3 * (abs(@n.xdut.xcore.{$block}.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.{$block}.{$device}.nsg13_hv_pmos[vdss]))
      let current = 1e6 * abs(@n.xdut.xcore.{$block}.{$device}.nsg13_hv_pmos[ids])
      echo "margin_{$block}_{$device}_vout{$tenths}_mv = $&margin"
      echo "id_{$block}_{$device}_vout{$tenths}_ua = $&current"
      if margin < margin_worst
        let margin_worst = margin
      end
    end
  end
  destroy all
end
echo "margin_worst_mv = $&margin_worst"
.endc
.end
