kaglif drain-source margins of the conveyor output devices and input pairs, 100 ua peak at 2 mhz
.control
* x and z output devices of dvcc and their cascodes, then the input pairs with their tails,
* each instance followed by its type
set devices = ( xmxn1 nmos xmxn2 nmos xmxnc1 nmos xmxnc2 nmos
+ xmxp1 pmos xmxp2 pmos xmxpc1 pmos xmxpc2 pmos
+ xmz1n nmos xmz1nc nmos xmz1p pmos xmz1pc pmos
+ xmz2n nmos xmz2nc nmos xmz2p pmos xmz2pc pmos
+ xmz3n nmos xmz3nc nmos xmz3p pmos xmz3pc pmos
+ xmqnd nmos xmqndc nmos xmqno nmos xmqnoc nmos
+ xmqpd pmos xmqpdc pmos xmqpo pmos xmqpoc pmos
+ xmt1 pmos xmy1 pmos xmxs pmos xmt2 pmos xmref pmos xmy2 pmos )
set conveyors = ( xu1 xu2 xu3 )

* branches of the z outputs that kaglif_core returns to a rail, left out
set rail_outputs = ( xu1.xmqno xu1.xmqnoc xu1.xmqpo xu1.xmqpoc
+ xu2.xmqno xu2.xmqnoc xu2.xmqpo xu2.xmqpoc
+ xu3.xmz2n xu3.xmz2nc xu3.xmz2p xu3.xmz2pc )

* u3's nmos x and z units with their cascodes, read at the negative peak of x3, and u3's
* input pairs, read at the positive peak of c2
set nmos_half = ( xu3.xmxn1 xu3.xmxn2 xu3.xmxnc1 xu3.xmxnc2 xu3.xmz1n xu3.xmz1nc xu3.xmz3n xu3.xmz3nc )
set input_pairs = ( xu3.xmt1 xu3.xmy1 xu3.xmxs xu3.xmt2 xu3.xmref xu3.xmy2 )
.endc
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac signal, as in the thd testbench
itone dac_ref iin dc 0 sin(0 100u 2meg)

.control
* the kit's mos is a subcircuit around one compiled psp103 device, n<path>.nsg13_hv_<type>.
* psp103 gives vds and vdss in the device's own sense, positive for a saturated pmos
* as for an nmos, so vds - vdss is the margin of both types.
* probes come in threes: label, device, and the instant it is read at besides its minimum
set probes = ( )
foreach conveyor $conveyors
  set name = none
  foreach token $devices
    strcmp not_nmos $token nmos
    strcmp not_pmos $token pmos
    if ($not_nmos eq 0) | ($not_pmos eq 0)
      set in_use = 1
      foreach rail_output $rail_outputs
        strcmp other $rail_output {$conveyor}.{$name}
        if $other eq 0
          set in_use = 0
        end
      end
      set instant = none
      foreach member $nmos_half
        strcmp other $member {$conveyor}.{$name}
        if $other eq 0
          set instant = x3_low
        end
      end
      foreach member $input_pairs
        strcmp other $member {$conveyor}.{$name}
        if $other eq 0
          set instant = c2_high
        end
      end
      if $in_use eq 1
        set probes = ( $probes {$conveyor}_{$name} n.xdut.xcore.{$conveyor}.{$name}.nsg13_hv_{$token} $instant )
      end
    else
      set name = $token
    end
  end
end

set expect = label
foreach item $probes
  strcmp not_device $expect device
  strcmp not_label $expect label
  if $not_device eq 0
    save @{$item}[vds] @{$item}[vdss]
    set expect = instant
  else
    if $not_label eq 0
      set expect = device
    else
      set expect = label
    end
  end
end
save v(vag) v(xdut.xcore.x3) v(xdut.xcore.c2)

tran 1n 4u 0 1n

* levels about vag and the samples at the two peaks
let x3_level = v(xdut.xcore.x3) - v(vag)
let c2_level = v(xdut.xcore.c2) - v(vag)
let x3_low = vecmin(x3_level)
let c2_high = vecmax(c2_level)
let at_x3_low = x3_level le x3_low
let at_c2_high = c2_level ge c2_high
let vag_mean = mean(v(vag))
echo "vag_v = $&vag_mean"
echo "x3_low_v = $&x3_low"
echo "c2_high_v = $&c2_high"

* smallest margin of each device over the record, and of each group at its peak
set worst = 99
set worst_device = none
set nmos_peak = 99
set pairs_peak = 99
set measured = 0
set saturated_out = 0
set expect = label
foreach item $probes
  strcmp not_label $expect label
  strcmp not_device $expect device
  if $not_label eq 0
    set label = $item
    set expect = device
  else
    if $not_device eq 0
      let margin_trace = @{$item}[vds] - @{$item}[vdss]
      let margin = vecmin(margin_trace)
      echo "margin_{$label}_v = $&margin"
      let count = $measured + 1
      set measured = "$&count"
      if margin lt 0
        let count = $saturated_out + 1
        set saturated_out = "$&count"
      end
      if margin lt $worst
        set worst = "$&margin"
        set worst_device = $label
      end
      set expect = instant
    else
      * the offset keeps every selected sample above the zeros of the others
      strcmp not_low $item x3_low
      strcmp not_high $item c2_high
      if $not_low eq 0
        let at_peak = vecmax(at_x3_low*(margin_trace + 100)) - 100
        if at_peak lt $nmos_peak
          set nmos_peak = "$&at_peak"
        end
      end
      if $not_high eq 0
        let at_peak = vecmax(at_c2_high*(margin_trace + 100)) - 100
        if at_peak lt $pairs_peak
          set pairs_peak = "$&at_peak"
        end
      end
      set expect = label
    end
  end
end

* an empty device list or group must fail the rows
if $measured eq 0
  set worst = -99
end
if $nmos_peak eq 99
  set nmos_peak = -99
end
if $pairs_peak eq 99
  set pairs_peak = -99
end
echo "worst margin at $worst_device"
echo "margin_devices = $measured"
echo "margin_below_zero = $saturated_out"
echo "margin_worst_v = $worst"
echo "margin_nmos_x3_low_v = $nmos_peak"
echo "margin_pairs_c2_high_v = $pairs_peak"
.endc
.end
