kaglif drain-source margins of the conveyor output devices, 100 ua peak at 2 mhz
.control
* x and z output devices of dvcc and their cascodes, each instance followed by its type
set devices = ( xmxn1 nmos xmxn2 nmos xmxnc1 nmos xmxnc2 nmos
+ xmxp1 pmos xmxp2 pmos xmxpc1 pmos xmxpc2 pmos
+ xmz1n nmos xmz1nc nmos xmz1p pmos xmz1pc pmos
+ xmz2n nmos xmz2nc nmos xmz2p pmos xmz2pc pmos
+ xmz3n nmos xmz3nc nmos xmz3p pmos xmz3pc pmos
+ xmqnd nmos xmqndc nmos xmqno nmos xmqnoc nmos
+ xmqpd pmos xmqpdc pmos xmqpo pmos xmqpoc pmos )
set conveyors = ( xu1 xu2 xu3 )

* branches of the z outputs that kaglif_core returns to a rail, left out
set rail_outputs = ( xu1.xmqno xu1.xmqnoc xu1.xmqpo xu1.xmqpoc
+ xu2.xmqno xu2.xmqnoc xu2.xmqpo xu2.xmqpoc
+ xu3.xmz2n xu3.xmz2nc xu3.xmz2p xu3.xmz2pc )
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
      if $in_use eq 1
        set probes = ( $probes {$conveyor}_{$name} n.xdut.xcore.{$conveyor}.{$name}.nsg13_hv_{$token} )
      end
    else
      set name = $token
    end
  end
end

* probes alternate label and device
set expect = label
foreach item $probes
  strcmp not_label $expect label
  if $not_label eq 0
    set expect = device
  else
    save @{$item}[vds] @{$item}[vdss]
    set expect = label
  end
end

tran 1n 4u 0 1n

* smallest margin of each device over the record
set worst = 99
set worst_device = none
set measured = 0
set saturated_out = 0
set expect = label
foreach item $probes
  strcmp not_label $expect label
  if $not_label eq 0
    set label = $item
    set expect = device
  else
    let margin = vecmin(@{$item}[vds] - @{$item}[vdss])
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
    set expect = label
  end
end

* an empty device list must fail the row
if $measured eq 0
  set worst = -99
end
echo "worst margin at $worst_device"
echo "margin_devices = $measured"
echo "margin_below_zero = $saturated_out"
echo "margin_worst_v = $worst"
.endc
.end
