Design notes
============

Each note records a design failure met while the blocks were built, with its
cause and the fix. Figures are schematic figures from the block bench named.
Figures of the present design were run again on this revision; figures of
earlier versions, and of copies with one element changed, come from the runs
made while the block was designed.

VGA (``benches/blocks/vga_stage.sp``)
-------------------------------------

Mirror current 30% low
   The PMOS input mirror at 10/1 um could not carry the 300 uA full-code DAC
   current within its headroom. It was widened to 96/0.5 um, which sits at
   about 0.55 V of VSG.

Gain near -6 dB with the first common-source device
   At 48 um, M1 needed more than 0.9 V of VGS, which left too little VDS for
   M1 and its mirror. The four RF devices were doubled to 96 um.

Port resistance near 60 ohm and low gain
   The kit's RF model adds a fixed gate resistance of about 40 ohm to each
   instance, whatever its width. Each RF device is therefore eight parallel
   instances (m=8), which brings the gate resistance to about 5 ohm.

Port match of -10 dB between code 0 and full code
   The input capacitance of M1 moves by about 40 fF between off and full
   code. A 295 ohm rppd from each port to vdd steadies the port resistance,
   and the match is centred between the two states. It costs about 1 dB of
   gain.

Parallel resonance near 18 GHz
   A bypass capacitor from vdd to the bypass return resonated with the 40 pH
   return inductance. It was removed.

Residual only 24 dB below full code (open)
   The idle gate still swings with its port, and its gate-drain capacitance
   drives the floating cascode node. The 40 pH returns of the source ground
   and the bypasses are shared by both cascodes and couple them. With ideal
   returns the leak is 69 dB down, and with 40 pH on the source return alone
   36 dB. Clamps on the idle cascode node and gate, and bulk ties to vss,
   gained only 1 to 2 dB. The residual row stays pending.

Phase spread of 42 degrees over codes 1 to 15 (open)
   The pole at the cascode node, M2's gm over the node capacitance, moves with
   the code current, and codes 1 and 2 carry most of the spread. A smaller M2
   cuts the spread but starves M1 of VDS. The table search absorbs the spread
   at typical; its drift over corners stays open.

Flat gain law and 8.4 mA at ss_hot (open)
   At 1.08 V, M1 has 0.24 V of VDS against 0.32 V of saturation voltage, and
   the PMOS copy has only 0.15 V. A wider M2 gained 0.9 dB at ss_hot but cost
   residual and match, so the sizes were kept.

DACs (``benches/blocks/dacs.sp``)
---------------------------------

Unit sinks leaving saturation at ss_hot
   With 1 um of switch width per weight and 4/4 um units, the switch dropped
   140 mV at full code and the units had too much overdrive, so the current
   fell 5.9% with the output at 0.35 V. Switches of 1.5 um per weight and
   6/4 um units bring it to 2.6%.

Supply sensitivity read falsely low
   With the code levels fixed at the nominal supply, the bit switches held the
   sinks steady as cascodes, and the sensitivity read 0.3 %/V. With the bits
   following vdd it is 4 to 14 %/V. Longer units did not help in this kit,
   and a cascode would cost about 0.1 V of headroom.

Wide single-finger PMOS load
   An 80 um single-finger PMOS stand-in for the vga diode behaved wrongly, its
   gate voltage rising with width. Fingers are kept at 5 um or less.

Passive blocks (``benches/blocks/hybrid.sp``, ``piva.sp``, ``wilkinson.sp``)
----------------------------------------------------------------------------

PIVA sign step moving 4 to 5 degrees over the capacitor corners
   The hybrid's direct leakage to its isolated port does not change sign with
   the load, and it grows and rotates when the MIM capacitors move by 10%.
   Spreading the hybrid's capacitors did not help, since isolation stays near
   -29 dB at +10%. A 17.2 fF MIM on the switch node makes the off-state
   reflection track the same capacitor corner, and the step spread fell from
   5.3 to 2.1 degrees.

Symmetric lumped hybrid 6.8 degrees off quadrature
   With Q = 15 windings the odd mode is much lossier than the even mode,
   because the mutual coupling cancels inductance but not resistance.
   Asymmetric ground and inter-winding capacitors, centred with the wire loads
   in place, bring it to 90.7 degrees and 0.03 dB at tt.

Balance resistor shifting the step by 6.5 degrees
   The first value, 36 kohm from a plain-resistor optimisation, is about
   70 um of rppd, whose own capacitance and distributed loss moved the
   off-state reflection. Tuning with ngspice and the kit's rppd at all four
   corners gave 9.2 kohm, which also balances the on-state loss.

Sign step magnitude spread of 0.33 dB
   The switch on-resistance (about 7.8 ohm at 89 um) varies 1.8 times between
   ff_cold and ss_hot. A wider switch or a larger coil breaks the conditions
   for a 180 degree step. This is the smallest margin of the passive blocks.

Channel (``signoff run signoff/phasor.toml``)
---------------------------------------------

Coil models unknown to the sign-off netlist
   The hybrid, refl_load and wilkinson schematics call the project's coil
   subcircuits, and signoff refused a schematic whose subcircuit it could not
   find. The coil models are listed as cells of their own in
   ``signoff/phasor.toml``, pointing at ``spice/coils.spice``.

Table searched at a radius below full code
   The first search chose state 0 by the best predicted error, which put it at
   code 11 and left 1 dB of gain and the full-code current unused. It now
   takes the largest radius that every state reaches within the quantisation
   budget (2 degrees and 0.4 dB RMS), and it passes over a two-branch entry
   that measures above the largest on-axis gain, so that the TX max-gain
   state keeps one branch at full code.

Search prediction 1.1 degrees from the simulated states (open)
   G(a,0) + G(0,b) - G(0,0) misses the loading of one branch by the other
   through the Wilkinson and the VGA's output match, which changes with the
   code. The table keeps the best of each entry and its one-code neighbours
   from whole-channel runs, so this gap does not enter the state figures.

Ripple sidebands of -28 to -39 dBc (open)
   The RX max-gain state (codes 4 and 13) reaches -28 to -30 dBc at every
   corner and the TX max-gain state (code 15 alone) -34 dBc at ff_cold and
   -39 dBc at tt. The cause is not isolated yet. The PIVA switch gate, which
   sits at the supply through 10 kohm with no filter, was checked in a PIVA
   alone between 50 ohm ports at tt: 1.7 dB/V and 1.1 deg/V with the switches
   on, which would give about -54 dBc, so it is not the main path. The VGA's
   PMOS bias copy was checked at full code in the VGA stage alone: its VSD is
   0.31 V at tt, 0.13 V at ss_cold, 0.15 V at ss_hot and 0.48 V at ff_cold.
   ff_cold is the worst TX corner although the copy has most headroom there,
   so the copy alone does not explain the sidebands. In a two-branch state
   the two codes move by different shares, which turns gain sensitivity into
   phase sensitivity.

Drawn core (``layout/core.tcl``, ``signoff/core.toml``)
--------------------------------------------------------

Isolated via pads below the minimum metal area
   Via pads of 0.08 to 0.12 um2 on the ring and gate via stacks failed the
   Metal2 and Metal3 minimum area (0.144 um2). The via helpers now draw a
   0.4 x 0.4 um Metal2 pad on Via1, 0.5 x 0.3 um Metal3 pads on Via2 and
   Via3, and a 0.3 x 0.5 um Metal4 pad.

Floating dummies in the DAC array
   The vss tracks stopped at the centres of the dummy columns and missed their
   source strips. LVS still matched, because shorted and floating dummies are
   both dropped, and only the Metal3 area rule showed it. The tracks now run to
   the outer strips of the array.

Metal2 spacing at the small gate contacts
   The generator's Metal2 gate pad on the 0.5 um logic NMOS sits 0.105 um from
   the drain and source strips, and a riser between the small Metal2 bumps of a
   joined multi-finger gate left a 0.055 um notch. The logic devices are drawn
   without the gate via and rise from Metal1 to their own via stack, and the
   risers of joined gates start directly over a finger.

Generated devices off their origin
   With one gate contact row left off, the generator re-centres the box and the
   device sits 0.095 um off the cell origin. The placement helper corrects for
   it, and clears the selection before each placement, since Magic refuses a
   second copy placed on a selected one.

Magic without HOME
   Magic 8.3.629 stops at start-up when HOME is unset (an empty HOME works).
   ``make layout`` gives it the build folder as HOME when none is set.

Source and drain shorted by Metal2 bars
   The generator already puts Via1 and a Metal2 strip on every source and
   drain strip, so Metal2 bars across a device short its drain to its source.
   Terminals are joined on Metal3 through Via2.

RF model on the extracted fingers
   Magic extracts each finger of a multi-finger device as its own device, and
   signoff carries rfmode=1 over to each by its terminal nets. On one group of
   M1 (eight devices of eight fingers) at tt, VGS 0.6 V and 28 GHz, the split
   lowered the gate input resistance from 6.7 to 3.1 ohm and the input
   capacitance from 137 to 122 fF (plain ngspice on a trial layout). The
   channel is simulated on the split netlist as signoff extracts it. The
   ``rfmode`` bench counts the RF fingers and fails a run where one lacks
   rfmode=1.
