Design notes
============

Each note records a design failure met while the blocks were built, with its
cause and the fix. Figures are schematic figures from the block bench named,
from the runs made while the block was designed. The VGA's schematic figures
were made with its earlier 130 pH feeds and 10 um DC blocks, before the stage
was centred on the extracted core, and were not run again since. A figure on
the extracted core says so and names its run.

VGA (``benches/blocks/vga_stage.sp``, ``vga_switch.sp``, ``vga_ripple.sp``)
---------------------------------------------------------------------------

Each common-source gate takes its bias through a 2 nH coil in vga_stage from
its gate-bias node (dtx or drx). A transmission gate connects the active
direction's node to the shared bias node mirror, and a pull-down holds the
idle one at vss. The PMOS copy (six times the input diode) feeds mirror, where
two replica stacks, each one M1 instance under a cascode, set the bias, so M1
carries four times the copy current. Both replicas and the 38 pF on mirror stay
biased through a direction change, and only the gate side is charged again.
The figures below are schematic figures from the block benches named, at the
four corners unless a corner is given.

Mirror current 30% low
   The PMOS input mirror at 10/1 um could not carry the 300 uA full-code DAC
   current within its headroom. It was widened to 96/0.5 um, which sits at
   about 0.55 V of VSG.

Gain near -6 dB with the first common-source device
   At 48 um, M1 needed more than 0.9 V of VGS, which left too little VDS for
   M1 and its mirror. The four RF devices were doubled to 96 um.

Port resistance near 60 ohm and low gain
   The kit's RF model adds a fixed gate resistance of about 40 ohm to each
   instance, whatever its width. Each RF device is therefore eight instances,
   which brings the gate resistance to about 5 ohm. They are eight separate
   instances, as they will be drawn, so that each has its own mismatch draw.

Port match of -10 dB between code 0 and full code
   The input capacitance of M1 moves by about 40 fF between off and full
   code. A 295 ohm rppd from each port to vdd steadied the port resistance,
   and the match was centred between the two states at a cost of about 1 dB of
   gain. The load is now 2 kohm (see below).

Parallel resonance near 18 GHz
   A bypass capacitor from vdd to the bypass return resonated with the 40 pH
   return inductance. It was removed.

M1, its replica and the PMOS copy out of saturation at 1.08 V
   At full code and ss_hot, M1 had 0.24 V of VDS against 0.32 V of VDSAT and
   the copy 0.15 V of VSD behind its steering switch, so the full-code
   current fell short and the gain law flattened at the slow corners, away
   from the typical law the tables are searched on. VDS of M1 is the cascode
   gate less VGS of M2, so the
   cascodes are now 144 um, and the full-code current is 7.2 mA. The copy
   drives the replica node with no switch in series. VDS less VDSAT at full
   code is 25 and 28 mV for M1 at ss_cold and ss_hot, 43 and 46 mV for the
   replica and 95 and 68 mV for the copy, and at least 170 mV at tt and
   ff_cold (``vga_stage.sp``).

Wider common-source devices lost gain
   M1 and M2 at 144 um and 7.2 mA kept more VDS margin but gave 2.4 dB less
   full-code gain at tt than at 96 um. The current density and with it fT
   fall, and the input conductance that the 40 pH source return adds grows
   with gm and the gate capacitance, so less of the input power reaches the
   gate. M1 stays at 96 um.

Wide cascodes starved the low codes
   M2 at 288 um cost 4 dB at full code and collapsed the gain at code 1,
   because the pole at the cascode node, gm of M2 over the node capacitance,
   falls with the code current. 144 um is the widest that kept the gain law.

Bias copy in triode behind the steering switch
   With one copy steered between dtx and drx, the copy saw vdd less VGS of M1
   less the switch drop, which left it 60 mV short of saturation at ss_hot.
   The copy now feeds the shared node mirror, and the switches sit between
   mirror and the gate-bias nodes, where they carry no DC current.

Idle gate left biased
   Keeping the idle direction's common-source gate at its bias, so that a
   direction change would need no charge, cost 11 dB of gain. The channel
   under the idle gate, at zero VDS, loads the other port through C1. The
   idle gate-bias node is pulled to vss.

Overshoot after a direction change
   With the shared node and replica cascodes that took their gates from ctx
   and crx, the copy charged mirror while the new cascode gate rose, and the
   branch overshot by 34% (``vga_switch.sp``, tt). The replica cascodes are
   now always on, and the cascode-gate drivers run from vcg, an RC-filtered
   supply, with only 2 kohm before each cascode gate, so no slow filter sits
   in the switching path. After a tx edge each way the new direction's branch
   current and bias nodes are within 2% of their final values after 25 to
   48 ns at code 15 and 46 to 82 ns at code 1, with no overshoot. The
   cascode gates themselves take 35 to 54 ns, set by the recovery of vcg
   after it charges C5, so R1 is 775 ohm (12 ns).

Gate bias carrying a fifth of the supply ripple
   With the coil in place the stage alone still gave -41 dBc at code 15 and
   -34 dBc at code 4 (``vga_ripple.sp``, tt). C1 injects the feed's ripple
   into the bias node, and the PMOS copy injects more. Its VSG lags the
   supply through its gate-drain capacitance, and its current follows its
   VSD. The bias node got 38 pF (C7), the transmission gates 160 and 60 um
   for about 20 ohm, the copy a 19 pF gate-source capacitor (C9), and the
   replica cascodes their gates on vdd, so that the replica draws more as the
   supply rises, as the copy does. The stage alone now gives -46.6 dBc at
   code 15 and -42.5 dBc at code 5 (``vga_ripple.sp``, tt).

PMOS wells on a filtered supply
   Tying the wells of the bias PMOS to vcg doubled the ripple on the bias
   node, because the supply then moved their threshold through the
   source-bulk voltage. The wells stay on vdd.

Slow turn-on from code 0
   The 19 pF of C9 and the 38 pF of C7 are charged by the DAC current, and
   with both discharged at code 0 the branch took 400 ns to settle at code 1
   (``vga_switch.sp``, tt). M35 and M36 now draw about one code step from
   ibias while en is low, so that ibias and mirror wait near their code-1
   level, and code 0 to 1 settles in 62 to 203 ns over the corners.

Code steps longer than 100 ns (open)
   Code steps of the stage (0 to 1, 0 to 15, 15 to 1 and 1 to 15) settle
   within 2% in 62 to 203 ns over the corners, against 101 to 209 ns for the
   landed stage on the same bench at tt, ss_cold and ss_hot. At code 1 the
   branch is in weak inversion and needs its gate within about 1 mV, so the
   bias node and the DAC current must settle to about 0.2%.

Mismatch set by a minimum-size replica
   The 1:32 replica at 3/0.13 um had the largest threshold spread of the bias
   path, and the RF devices written with m=8 shared one mismatch draw. The
   replica is now two 12 um stacks (M1/4), and each RF device is eight
   separate instances. Over the 10 fixed seeds of the ``states`` bench the
   RMS phase error is 1.97 to 2.41 deg TX and 2.25 to 2.90 deg RX at ss_hot,
   and 0.74 to 1.32 deg TX and 1.76 to 1.95 deg RX at tt. With the core
   extracted and the tables searched again on it, the seeds give 0.88 to
   1.31 deg TX and 1.99 to 2.31 deg RX at ss_hot, and 1.36 to 1.99 deg TX
   and 1.27 to 1.91 deg RX at tt (``states`` bench).

Code-0 residual 17 dB below full code at ss_hot
   Separate source and bypass returns for each cascode took the shared
   return out of the leak, but only to -32 dB in the stage at ss_hot. The
   idle cascode node and gate, which the gate-drain capacitances of the
   swinging idle gate and of the idle cascode drive, were clamped by 8 and
   10 um switches. With 120 um on the cascode nodes (M15, M17) and 150 um on
   the cascode gates (M16, M18) the residual is -46.5 dB in the stage at
   ss_hot, and -43.1 dB in the channel (``states`` bench).

Port load costing gain
   With the wider cascodes and the feed retuned to 130 pH, raising the port
   loads from 295 ohm to 2 kohm kept the worst port match of the stage
   between -10.6 and -12.2 dB and added about 1.5 dB of full-code gain at
   ss_hot. The stage gains 0.5 dB at tt and -1.2 dB at ss_hot at full code.

Phase spread of 34 to 46 degrees over codes 1 to 15 (open)
   The pole at the cascode node, gm of M2 over the node capacitance, moves
   with the code current, and codes 1 and 2 carry most of the spread. The
   table search absorbs it at typical. With M1 saturated at every corner its
   drift no longer dominates, and the channel's RMS phase error at ss_hot is
   2.3 deg TX and 2.6 deg RX.

Drain-side supply sensitivity (open)
   The ripple rows are met, but the channel sidebands stay between -43.1 and
   -45.4 dBc on the schematic, and between -41.9 and -46.2 dBc on the
   extracted core (``make test`` run of commit 362eaef), short of the
   -46 dBc aim at every corner but TX at tt. About 14 deg/V and 1.3 dB/V come from
   the drain side alone, which no bias filter reaches. The ports sit on vdd
   through the feeds, so the drain junctions of the cascodes and the bodies
   of the rppd port loads follow the supply (the stage with its feeds alone
   on a stepped supply, tt).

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

Passive blocks (``benches/blocks/hybrid.sp``, ``piva.sp``, ``wilkinson.sp``, ``piva_ripple.sp``, ``piva_switch.sp``)
--------------------------------------------------------------------------------------------------------------------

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

PIVA switch gates following the supply ripple
   The gate inverter of refl_load ran from vdd, so in the receive states the
   on-resistance of the switches followed the ripple. A PIVA alone gave a
   -50.7 dBc sideband with its switches on at ss_cold (``piva_ripple.sp``,
   with the landed refl_load). A 10 kohm and 2 pF low-pass (20 ns) now feeds
   the inverter, which draws no DC current, and the PIVA gives -68.2 dBc. A filter in series with the gate
   would slow a sign change to about 200 ns. With the filter on the driver
   supply the switch gate settles within 2% of its swing in 36 ns at ss_hot
   and 34 ns at tt (``piva_switch.sp``), and the sign step stays at
   180.5 degrees at tt (``piva.sp``).

Coil Q of 15 at every temperature
   The coil model's series resistance was constant, so every coil had a Q of
   15 at every corner, though the resistance of TopMetal2 rises with
   temperature. The PIVA is the block that depends most on it. With the
   resistance of its coils 1.3 times higher, about what the whole
   coefficient of TopMetal2 gives at 105 C, the sign step magnitude error
   grew from 0.16 to 0.46 dB and the loss in the invert state from 2.52 to
   3.10 dB at tt transistors (``piva.sp`` on commit b15ec8c, schematic, with
   a copy of ``spice/coils.spice`` at Q = 15/1.3 and no coefficient). At
   28 GHz the current flows in a skin about 0.5 um deep in the 3 um
   TopMetal2, so the resistance goes as the square root of the resistivity
   and takes half of its coefficient. The SG13G2 Process Specification
   (section 2.13, Resistances, Line Width Deltas, Temperature Coefficients)
   gives 3800 ppm/K from 27 C for the TopMetal2 sheet resistance, so each
   winding's resistor now has tc1 = 1.9e-3. Q is then about 17.2 at -40 C
   and 13.1 at 105 C, an estimate, and ``tests/test_coils.py`` checks it.

   On the law, ``make block`` on commit b15ec8c (schematic) gives these
   figures at ss_cold and ss_hot, all within the worst-case budgets. The
   sign step magnitude falls at ss_hot, where the larger coil resistance
   offsets part of the switch on-resistance. The datasheet's block and
   channel figures will be rerun on the law.

   .. list-table:: Passive blocks on the coil law, ``make block`` on commit b15ec8c
      :header-rows: 1

      * - Figure
        - ss_cold
        - ss_hot
        - Budget, worst
      * - PIVA loss, inv low / high (dB)
        - 2.54 / 2.39
        - 3.14 / 2.98
        - 3.8
      * - PIVA sign step (deg)
        - 180.4
        - 181.4
        - 180 +- 3
      * - PIVA sign step magnitude (dB)
        - 0.15
        - 0.15
        - 0.4
      * - Hybrid excess loss, thru / cpl (dB)
        - 0.44 / 0.18
        - 0.55 / 0.24
        - 1.3
      * - Hybrid I/Q balance (dB)
        - 0.26
        - 0.31
        - 0.4
      * - Hybrid quadrature (deg)
        - 90.4
        - 90.9
        - 90 +- 2
      * - Wilkinson excess loss (dB)
        - 0.54
        - 0.70
        - 0.9
      * - Wilkinson worst match (dB)
        - -24.6
        - -22.3
        - -20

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

Ripple sidebands of -28 to -39 dBc
   The RX max-gain state (codes 4 and 13) reached -28 to -30 dBc at every
   corner and the TX max-gain state -34 dBc at ff_cold. The PIVA switch
   gates and the VGA's PMOS bias copy were checked first and were not the
   main path. Case V1 of the design review rippled one supply group at a
   time and found the VGA drain feeds as the source. The input-side core
   node sits on vdd through its feed coil, and the input coupling capacitor
   carried its ripple into the common-source gate, whose only bias path was
   10 kohm into 0.5 pF. In a two-branch state the two codes move by
   different shares, which turned the gain step into a phase step. The
   gate-bias coil and the bias-node capacitors of the VGA (see VGA) fixed
   it. On the extracted core the max-gain states give -41.9 dBc TX and
   -42.7 dBc RX at ss_cold, the worst corner (``ripple`` bench in the
   ``make test`` run of commit 362eaef).

Benches stopped in a checkout whose path holds capitals
   Cloned into CapsDir/Phasor, every bench stopped on
   "benches/lib/load_table.ngs: No such file or directory". ngspice
   lowercases the value that ``set`` gives a variable, so ``set project =
   "$ROOT"`` turned the path into capsdir/phasor. The benches now use
   ``setcs``, which keeps the case. ``.include`` and ``source`` lines keep it
   too, so the model's and the search's decks were not affected. A
   ``.model`` line is lowercased with its quoted strings, so the stepping
   bench's d_cosim model lost the case of ``$ROOT`` as well. Without its
   program the co-simulation mostly hangs after "Unable to open input file",
   so the bench would have run into signoff's time limit rather than stop.
   The model now names phase_ctrl_cosim.vvp in the run folder, and the
   control section links it to ``build/stepping`` before the transient opens
   it. A clone of commit eb07637 in /tmp/CapsDir/Phasor met every row of the
   states and stepping benches at tt with the same figures as the checkout
   (``signoff sim signoff/phasor.toml states`` and ``stepping --corner tt
   --samples 0``, extracted vga and dacs).

Kick ratio near 1 after the TX sign edge
   ``make kick`` at ff_cold on the extracted core gives ratios of 0.05 or
   less everywhere except the VGA input after the TX sign edge, 0.80
   (``doc/records/kick.txt``). Its early ringing is 40 uV RMS against 187 uV
   after the supply step, and the late window has no spectral peak above
   1 GHz, the lowest bin of a 1 ns window. It is the slow swing of the PIVA
   switch gate that the 200 ps moving average leaves behind, not ringing.
   The average and the 1 ns windows would also have removed a supply
   resonance between 0.3 and 1 GHz, and no probed node was the vdd pin. The
   record itself was cut off after "and 6 more", because ``make kick`` took
   it from the console line of ``signoff sim``. The bench was rebuilt as
   described in the next notes, and ``make kick`` now copies each corner's
   post log whole.

Kick behind the supply network
   The kick bench feeds the vdd pin from a source at the corner's supply
   through the stated network (1 nH in series with 0.5 ohm). From the bias
   point of each direction's max-gain state it steps the source by 30 mV,
   and in a second run it flips the I branch's PIVA sign, both with 100 ps
   edges. Each node's RMS is taken about its own least-squares line in an
   early window 1 to 7 ns after the kick and a late window 11 to 17 ns after
   it. The 6 ns windows hold two periods of a 0.3 GHz resonance. The early
   window opens 1 ns after the edge, when the 28 GHz networks (about 0.17 ns
   of decay at a coil Q of 15) have settled, so that the kick's own edge does
   not inflate the early RMS. The figure is the worst late over early RMS
   over the nodes whose early RMS is at least 10 uV. On commit 9a35241 at tt
   (extracted core, no decoupling), the worst figure reads 0.0666, 0.0675
   and 0.0680 at steps of 20, 10 and 1 ps, so the bench takes 10 ps. With
   the decoupling, commit 3f5126d gives 0.0719, 0.0729 and 0.0736 at ss_hot
   for the same steps. One run at 10 ps takes 66 to 80 s of one core,
   against 590 to 740 s at 1 ps.

RC settling tails read as ringing
   The first node set also held the VGA's shared bias node mirror and the
   cascode gates' supply vcg, and the kick at tt on commit 9a35241 gave 0.34
   for both after the supply step (224 uV of early RMS on vcg, 13 uV on
   mirror in RX, 10 ps step, extracted core). Neither rings. Their windows
   hold exponential tails of 6 to 12 ns (vcg settles through its 790 ohm
   feed in 11.6 ns), and the residue of an exponential about any polynomial trend
   scales with the exponential itself, so the ratio reads exp(-10 ns / tau)
   whenever the early residue clears the floor. Both nodes reach the supply
   only through resistance and capacitance, so a supply resonance shows
   larger at the pin. They were left out, and the bench probes the pin, the
   RF nodes, ibias, both gate-bias nodes and gates, and the two drain-feed
   rails.

Kick ratio of 0.103 at ss_hot from the VGA's DC-blocked port (open)
   Before the drain feeds and vdd were decoupled, the kick at ss_hot on
   commit 5b8a249 gave 0.103 (extracted core). It came from the I VGA's
   input node sign_i after the supply step in RX, with 227 uV of early RMS.
   The node holds no ringing but a 6 mV exponential tail of 4.7 ns, as the
   105 fF DC block passes the step of the core node to the PIVA's port,
   which returns to vss only through the reflective loads' bleed resistors
   while the switches are off (inv_i is 1 in the RX max-gain state 11). The same commit met the limit at the other
   corners (0.0675, 0.094 and 0.044 at tt, ss_cold and ff_cold). With the
   decoupling of commit e28f42d merged, commit 3f5126d gives 0.073 at ss_hot
   from the same node, but the tail is unchanged (5.8 mV, 4.9 ns). The
   early window now also holds the 0.55 GHz response of the pin, which
   decays within 4 ns, and that lowers the ratio. The tail alone would read
   about exp(-10 / 4.9), or 0.13. With the 2 ohm rails of commit e3f5b28,
   commit c288957 gives 0.064 at ss_hot, again from sign_i, whose tail is
   5.8 mV with 5.0 ns (about 0.13 alone). A shorter tail needs a smaller bleed
   resistor in refl_load, and the figure would tell a tail from ringing
   only if each window's trend also held a fitted decaying exponential.

Block budgets missed at the crossings (open)
   ``make crossings`` ran each block bench on the final schematic, before
   the core was drawn, at four crossings that the specification's ranges
   allow (``doc/records/crossings.txt``). Every block kept working, and
   these block budgets are missed there:

   - PIVA sign step magnitude 0.53, 0.56 and 0.58 dB at ss_cold_high, ff_wcs
     and ss_bcs, against 0.4 dB (0.33 dB at the sign-off corners). The switch
     on-resistance and the capacitors move apart, and neither a wider switch
     nor a larger coil keeps the 180 degree step.
   - VGA stage worst match -10.4 and -10.2 dB at ss_cold_high and ff_wcs,
     against -12 dB.
   - VGA full-code gain +1.5, -1.0, +1.3 and -1.4 dB at the four crossings,
     against +2 dB worst, and its phase spread of 31 to 47 degrees, against
     15 degrees, as at the sign-off corners.

   The channel rows are judged at the four sign-off corners only, and no
   channel run was made at the crossings.

Supply decoupling (``benches/supply_states.sp``, ``supply_stability.sp``)
-------------------------------------------------------------------------

These benches feed the vdd pin through the stated supply network, 1 nH and
0.5 ohm from a source at the corner's supply, with vga and dacs extracted.
The figures below come from the bench named, run by ``signoff sim`` or on
the same netlists with the values given in place of those committed.

Steering lost on a bonded supply
   Every drain feed and bypass of the channel returned to vdd, and nothing
   held vdd to vss, so the bond wire left vdd floating at 28 GHz and the
   feeds of both stages coupled through it. On the network the RMS phase
   error was 7.8 deg TX and 15.6 deg RX, the RMS gain error 3.0 and 2.6 dB,
   the code-0 residual +3.0 and +1.5 dB, the antenna match -6.8 dB, and only
   12 TX and 5 RX states were steered (``supply_states`` at tt on the
   circuit of commit b15ec8c, extracted core). Each feed now returns to a
   local rail of its own, and vdd has damped bulk decoupling.

Ports coupled by a shared rail
   With the a and b feeds of each stage on one rail, the feed currents of
   the two ports met in the rail's impedance, and the code-0 residual rose
   from -40.2 to -29.2 dB at tt on the ideal supply (``states`` on commit
   e28f42d with Xfeed_b on rail_a, extracted core). The rails are never
   joined.

Gain lost in the rail's resistance
   With one 0.8 pF capacitor on each rail, its 40 pH return left the rail
   at about 0.5 ohm at 28 GHz, which lowered the quality factor of both feed
   coils of each stage. The average gain fell by 0.8 dB at tt on the ideal
   supply, and on the network the residual was -36.0 dB (``states`` and
   ``supply_states`` at tt, one capacitor on each 1 ohm rail and 100 pF
   through 3 ohm on vdd, extracted core). Each rail now has three capacitors, each with its
   own return.

Residual on the network short of -35 dB at ss_hot
   With 1 ohm rails, two capacitors on each rail and one on vdd, the leak
   through the rails and vdd added to the direct leak around the VGAs at
   ss_hot and cancelled it at ff_cold. The residual was -34.7 dB at ss_hot,
   against -38.0 dB on the ideal supply, and -57.7 dB at ff_cold
   (``supply_states`` and ``states`` on commit e28f42d, extracted core). The
   rails now take 2 ohm and vdd three 28 GHz capacitors, which gives
   -37.8 dB at ss_hot (``supply_states`` on commit e3f5b28, extracted core).

Model's feed pin lost with the rails
   The model's copy of vga_stage moved the feed coils found on vdd to a pin
   of their own, and with the coils on rails it would have found none.
   ``phasor.model`` now moves the one resistor that joins each rail to vdd.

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

Middle unit row beyond the substrate ties' reach
   With the tie ring as the DAC's only substrate tie, a band 1.5 um high
   across the middle unit row lay 20.0 to 20.75 um from the ring (drawn GDS of
   commit 494a6b8, read by a KLayout script outside the project), beyond the
   20 um that LU.b allows from any part of N+ diffusion outside the NWell.
   The kit's deck, which signoff runs, did not flag it, since it tests whole
   diffusion shapes and each unit's diffusion reaches within 20 um. A
   substrate tie strip now runs midway between the gate contacts of each pair
   of unit rows, so every inner unit has a tie centred 0.7 um beyond each end
   of its diffusion.

Magic without HOME
   Magic 8.3.629 stops at start-up when HOME is unset (an empty HOME works).
   ``make layout`` gives it the build folder as HOME when none is set.

Source and drain shorted by Metal2 bars
   The generator already puts Via1 and a Metal2 strip on every source and
   drain strip, so Metal2 bars across a device short its drain to its source.
   Terminals are joined on Metal3 through Via2.

RF model on the extracted fingers
   Magic extracts each finger of a multi-finger device as its own device, and
   signoff carries rfmode=1 over to each by its terminal nets. The kit's RF
   model adds one fixed gate resistance to each instance, so the split lowered
   the gate input resistance of one group of M1 (eight devices of eight
   fingers) from 6.7 to 3.1 ohm and its input capacitance from 137 to 122 fF
   at tt, VGS 0.6 V and 28 GHz (plain ngspice on a trial layout). The split
   netlist also took more than 20 minutes for one ``states`` run at tt.
   ``layout/merge_fingers.py`` now merges the fingers of each drawn device
   back into the schematic's instance, with its parameters and rfmode=1, and
   keeps the extracted terminal nets and wiring capacitance. ``make
   build/merged/vga.spice`` writes it, both configurations simulate it, and
   one ``states`` run at tt takes 44 to 56 s.

Gain and match moved by the post-layout model mode
   The extracted devices carry pre_layout=0, under which the kit's model
   shortens the gate overlap by 9 nm and drops the fringe capacitance that
   the pre-layout mode adds for the missing wiring. On the extracted core the
   average gain rose by 3.4 dB to -5.5 dB at tt, and the antenna port match
   moved to -7.73 dB against the -8 dB limit (``states`` bench, tt, with the
   schematic's feed coils and DC blocks).

Residual leaking inside the cascode rows
   On the first drawing the code-0 residual was -38.9 dB at tt on the
   extracted core, against -43.1 dB on the schematic. The extraction gave
   16.7 fF between each cascode drain (b for M2, a for M4) and its own
   cascode node (xtx, xrx). One row drawn and extracted alone showed that
   the Metal2 drain strap added almost nothing (1.92 against 1.87 fF per
   row). The coupling sat inside the devices, where the generator puts every
   strip contact mid-strip, so the drain and cascode-node metals faced each
   other along every finger. The cascode devices are now flattened after
   placement and their strip contacts redrawn, drain and source contacts in
   the lower half of each strip and cascode-node contacts in the upper half.
   The drains rise below their contacts, and a Metal4 strip on the branch's
   source return covers the cascode-node track. The coupling fell to 5.1 fF
   and the channel residual is -40.2 dB at tt and -38.3 dB at ss_hot
   (``states`` bench on the extracted core). The rest is fringe from each
   strip's metal onto the neighbouring diffusion, worth at most 1.6 dB of
   stage residual at ss_hot.

Stage match off centre on the extracted core
   With the post-layout model mode the 130 pH feeds and 10 um DC blocks left
   the antenna port match at -7.73 dB at tt. A sweep of the stage on the
   merged extraction over 100 to 130 pH and 7 to 10 um blocks put the best
   worst case at 120 pH and 8.3 um (about 105 fF), -11.6 dB over the four
   corners. The channel's antenna port match is then -14.2 dB at tt and
   -10.8 dB at ss_cold (``states`` bench on the extracted core).

Flattened devices in Magic
   Flattening a placed kit device brings its terminal labels into the cell,
   so they are erased over the row. Erasing a contact leaves its Metal1,
   which kept the facing coupling, so Metal1 is erased with it. Via1 cuts
   painted before the stripes and upper vias were in Magic's database but
   missing from the written GDS, which broke LVS. They are painted last.

Stepping (``benches/stepping.sp``)
----------------------------------

In the stepping bench phase_ctrl runs in Icarus and drives the channel, with
vga and dacs extracted and the other blocks from their schematics. Every
figure below comes from ``signoff sim signoff/phasor.toml stepping --corner C
--samples 0``. Each settling time is the time after the strobe or the reset
edge until the signal stays within 2% of its step from the final value. The
step runs from the mean over the 1 ns before the edge to the mean over the
last 20 ns of the 200 ns window.

Reset settling banded at 2% of the quiescent current
   The first definition banded each signal at 2% of its final value. After
   reset that is the quiescent supply current of 0.35 mA at tt (0.17 mA at
   ss_hot), so a step of 8.4 mA was judged against a band of 7 uA, and the
   row timed the keep-alive tail instead of the step. Banded at 2% of the
   step, the landed channel's waveforms give 28 and 40 ns for reset at tt
   and ss_hot. The TX step reads longer, 124 and 126 ns against 89 and
   91 ns, because its supply step (12.5 to 8.7 mA) is smaller than its
   final value. The RX step reads 137 and 149 ns.

RX and TX steps of 124 to 149 ns, set by the DAC reference
   When a bit turns unit sinks on, their drains leave 0 V, and the channel
   charge that each unit gives up as it saturates lifts iref by 58 mV at tt
   and 73 mV at ss_hot. iref is the 20 uA diode that also carries the gates
   of the 30 units, so it returns with a time constant of 48 ns at tt and
   63 ns at ss_hot, and the VGA current follows it with an 18% overshoot.
   From 55 ns after the RX strobe at tt the supply current is a linear
   function of iref (100 mA/V, 9 uA RMS residual), so no other slow signal
   remains. Since 2% of the supply step is only 0.5% of the level of iref,
   the step needs about three of its time constants. Units turned off pull
   iref down in the same way, by 13 mV at the TX step and 28 mV at reset.
   The tail also biased the final value of the window, 0.9% high at tt and
   1.8% at ss_hot.

   ``spice/ref_balance.spice`` now gives each code bit an inverter and one
   NMOS capacitor on iref for each unit of the bit, at the units' 4 um
   length with source and drain tied. When the bit rises, the inverter
   draws their channels into inversion, which takes up the charge that the
   units give up at the same edge. Because the capacitors and the units
   share the same overdrive, the cancellation holds over the corners. At
   2 um the kick fell to 4.2 mV at tt and 4.9 mV at ss_hot, and the RX step
   settled in 44.8 and 65.6 ns, the TX step in 44.7 and 55.8 ns. At
   2.15 um the RX kick is 0.8 mV at tt and 0.6 mV at ss_hot. At reset iref
   spikes for about 2 ns, since the units' drains fall after the inverters
   switch, and then sits 1.1 mV low at tt. The capacitors carry no DC current, and
   the RX max-gain state settles at the same 12.39 mA that the landed
   channel approaches at tt.

Supply 6.7% above quiescent 200 ns after reset at ss_hot
   With the reference balanced, the failure count still read 1 at ss_hot
   from the tail after reset. At code 0 the 19 pF on ibias (C9) settles
   through the input diode at the keep-alive current, which at ss_hot is
   half a code step, so the tail had a time constant of about 75 ns. A
   second keep-alive stack in vga_stage, two 0.5/1.5 um NMOS like M35 and
   M36 switched by the inverse of en, doubles that current. The supply is
   then within 0.96% of quiescent at ss_hot 180 to 200 ns after reset.
   ibias and mirror wait nearer the table codes (4 and above), at 1.2, 2.0,
   2.5 and 4.6 code steps at ss_hot, ss_cold, tt and ff_cold. The quiescent
   supply current rises from 0.35 to 0.69 mA at tt and from 0.17 to
   0.34 mA at ss_hot, and is 1.30 mA at ff_cold.

The balance capacitors and the second keep-alive stack are placed beside the
drawn core, in ``spice/ref_balance.spice`` and ``spice/vga_stage.spice``, as
schematic devices. They belong with dacs and vga, and are not drawn yet, so
DRC and LVS of the core do not cover them and the channel simulates them
without extracted wiring.

With both changes, commit 44af6ce gives these figures (same command, one run
at each corner).

.. list-table:: Stepping on the channel with the extracted vga and dacs
   :header-rows: 1

   * - Corner
     - RX step (ns)
     - TX step (ns)
     - Reset (ns)
     - Supply after reset, from quiescent
     - Failures
   * - tt
     - 44.3
     - 44.7
     - 23.4
     - 0.01%
     - 0
   * - ss_cold
     - 54.9
     - 54.9
     - 22.7
     - 0.01%
     - 0
   * - ss_hot
     - 64.4
     - 55.9
     - 36.1
     - 0.96%
     - 0
   * - ff_cold
     - 35.9
     - 36.2
     - 14.8
     - 0.00%
     - 0

The steps are now limited by the cascode gates, whose driver supply vcg
recovers after it charges C6 (see VGA), and at ss_hot by the supply current
of the I branch, whose ibias falls from its code-0 level to code 5 at the
DAC current into the 19 pF of C9. The other benches were run on the same
commit at these corners: states and switch at tt and ss_hot, ripple at tt
and ss_cold, current and stability at tt, saturation at ss_cold and kick at
ff_cold. Each matches the landed channel to the digits given in the README
and in ``doc/records/kick.txt``, and states at ss_hot matches a run of the
landed channel to four digits.

Model and table search (``phasor/model.py``, ``phasor/search.py``)
--------------------------------------------------------------------

Search prediction off by 1.4 deg and 0.17 dB
   The table search formed each candidate as G(a,0) + G(0,b) - G(0,0) from
   whole-channel runs with one branch swept and the other at code 0. That
   sum misses the loading of one branch by the other through the hybrid, the
   Wilkinson and the VGA port match, so the chosen states measured up to
   1.37 deg and 0.17 dB from their prediction at tt on the extracted core.
   The search now predicts every sign pair and code pair from the model's
   block networks at 28 GHz, connected whole with scikit-rf. ``signoff sim
   signoff/phasor.toml search --corner tt`` on commit bb5ce6c (extracted
   core) gives
   0.0026 and 0.0022 deg and 0.00075 and 0.00062 dB (TX and RX).

Searched RX table worse than the committed one
   With exact predictions, the same run chose the committed TX table, but an
   RX table that measures 1.50 deg and -5.47 dB in that run's whole-channel
   check (extracted core, tt), against 1.30 deg and -5.28 dB for the committed
   RX table (states bench at tt, on the same netlists). The search takes the
   largest radius that every state reaches within its error bounds, and then
   the entry nearest each target, so its states sit near that radius. The
   committed RX table came from the earlier search, whose refinement on
   measured neighbours scaled the targets by the anchor's prediction error
   and so picked larger entries. The committed tables are kept, so
   ``make tables`` no longer reproduces the RX table. A search that trades
   radius against phase error, tried on that run's model networks, reached
   1.22 deg at -5.58 dB on the model, which buys phase error with gain, and
   was not adopted.

Q branch fed from the I branch's output
   When scikit-rf's ``connect`` joins a two-port to an N-port, the two-port's
   free port takes the place of the joined port. The first cascade connected
   the Q branch to the port that the I branch had taken. The vector-sum test
   with hand-computed blocks caught it, and the Q branch now joins at the
   hybrid's second port.

Ripple sidebands 3.7 dB pessimistic at tt
   The first ripple model (commit e00740d, model bench at tt on the extracted
   core) took the VGA stage's whole static supply sensitivity, less the
   common-source gate's part, as unfiltered. Most of
   that change goes through the cascode gate, which its RC filter attenuates
   about 100 times at 100 MHz. The model now splits the change into the
   common-source gate (moved by a reference step), the cascode gate (moved
   by a cascode threshold step) and the drain feed, each scaled by its node's
   AC response from the supply.

Ripple sidebands 4 dB optimistic at ff_cold
   The split then stood in for a higher cascode gate by a lower threshold of
   the cascode fingers, and the drain feed took the rest of the static
   supply change. The threshold step matched a supply step on the cascode's
   current, gm and gds within 0.1%, but not on its gate-drain overlap
   capacitance, and that error landed in the unfiltered drain part. The
   max-gain states read 1.1 to 5.0 dB below the ripple bench (``signoff sim``
   of both benches at each corner on commit cf0589a, extracted core). The model's
   VGA deck now steps the two drain-feed coils alone, from a copy of
   vga_stage with the feeds on a pin of their own, and the cascode gate takes
   the rest. ``signoff sim signoff/phasor.toml model --corner C`` on commit
   2a68824 (extracted core) then agrees with the ripple bench within 0.4 dB where the
   max-gain state is state 0, with the I branch alone at full code (TX at tt
   and ff_cold, RX at ff_cold). Where it drives both branches with both PIVAs
   inverting (RX at tt, both directions at the slow corners) the model still
   reads 1.0 to 1.9 dB optimistic. Inside the
   channel each VGA output then carries about 1.2 dB more sideband than the
   same stage between 50 ohm ports, with the same bias-node ripple, and the
   cause is not found. The pull-downs gated by nrx follow the supply at
   every harmonic but are counted with the cascode gate, about 3% of the
   total at ff_cold.
