jerboa-phasor VGA saturation margins at full code
.include spice/vga_stage.spice

Vdd vdd 0 dc {vdd}
.csparam vdd_level = {vdd}

* one VGA stage between 50 ohm loads, biased by its DAC at full code
Rport_a stage_a 0 50
Rport_b stage_b 0 50
Iref 0 iref dc 20u
Vtx tx_drive 0 dc 0
Rtx tx_drive tx 1k
Vcode code_drive 0 dc {vdd}
Rcode code_drive code 1k
xdacs iref code code code code 0 0 0 0 ibias ibias_q en en_q vdd 0 dacs
xstage stage_a stage_b ibias tx en vdd 0 vga_stage

* kit devices of the sizes of one M1 instance, one replica (M10, M13) and the
* PMOS copy M6, biased at the voltages read from the stage
Vcs_d cs_d 0 dc 0
Vcs_g cs_g 0 dc 0
Vcs_s cs_s 0 dc 0
Xcs cs_d cs_g cs_s 0 sg13_lv_nmos w=12e-6 l=0.13e-6 ng=8 m=1 rfmode=1
Vreplica_d replica_d 0 dc 0
Vreplica_g replica_g 0 dc 0
Xreplica replica_d replica_g 0 0 sg13_lv_nmos w=12e-6 l=0.13e-6 ng=8 m=1
Vcopy_d copy_d 0 dc 0
Vcopy_g copy_g 0 dc 0
Xcopy copy_d copy_g vdd vdd sg13_lv_pmos w=864e-6 l=0.35e-6 ng=144 m=1

.control
setcs project = "$ROOT"
* the PMOS copy's source is the supply
echo "supply $&vdd_level" > saturation.dat

* read each direction's full-code bias, then bias the kit devices there
foreach transmit 1 0
  if $transmit eq 1
    set direction = tx
    alter vtx dc = $&vdd_level
  else
    set direction = rx
    alter vtx dc = 0
  end
  op
  if $transmit eq 1
    let cs_d = v(xstage.x1.xtx)
    let cs_g = v(xstage.gtx)
    let cs_s = v(xstage.sgnd_tx)
    let replica_d = v(xstage.x1.rtx)
  else
    let cs_d = v(xstage.x1.xrx)
    let cs_g = v(xstage.grx)
    let cs_s = v(xstage.sgnd_rx)
    let replica_d = v(xstage.x1.rrx)
  end
  let replica_g = v(xstage.x1.mirror)
  let copy_d = v(xstage.x1.mirror)
  let copy_g = v(ibias)
  alter vcs_d dc = $&cs_d
  alter vcs_g dc = $&cs_g
  alter vcs_s dc = $&cs_s
  alter vreplica_d dc = $&replica_d
  alter vreplica_g dc = $&replica_g
  alter vcopy_d dc = $&copy_d
  alter vcopy_g dc = $&copy_g
  op
  let cs_vdsat = @n.xcs.nsg13_lv_nmos[vdss]
  let replica_vdsat = @n.xreplica.nsg13_lv_nmos[vdss]
  let copy_vdsat = @n.xcopy.nsg13_lv_pmos[vdss]
  echo "{$direction}_cs $&cs_d $&cs_g $&cs_s $&cs_vdsat" >> saturation.dat
  echo "{$direction}_replica $&replica_d $&replica_g 0 $&replica_vdsat" >> saturation.dat
  echo "{$direction}_copy $&copy_d $&copy_g $&copy_vdsat" >> saturation.dat
  echo "$direction: cs VDS $&cs_d VDSAT $&cs_vdsat, replica VDS $&replica_d VDSAT $&replica_vdsat, copy drain $&copy_d VDSAT $&copy_vdsat"
end
echo "saturation probes written"
.endc
.end
