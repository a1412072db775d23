Design review
=============

The plan of the channel was reviewed before design work by reviewers who read
only the requirements and the plan, and who tried to break it with concrete
cases. A second reading of the plan and the specification added cases S1 to
S4. The first channel was then reviewed as built, by simulation at one corner
at a time with probes in copies of the project, which added cases V1 to V6,
and the second cut of the VGA answers them. The work that drew the core and
built the model and the logic was read against the specification before it
started, which added cases W1 to W5. The drawn and signed-off channel was
then reviewed as built, with probes in copies at one corner, which added
cases C1 to C8, and a later probe of the supply slopes added C9. The
revision for the band, the supply network and a 6-bit mode was read before
design work, which added cases B1 to B5, and its work
orders were read against the sign-off's manual, which added W6 to W10. The
cases of the band, the 6-bit mode and the model's comparisons (C3, C5, C6,
B1 to B3) belong to work that is not done yet and stand open below.
Each row names the failing case, its severity, the fix that was made, and the
test or run that now covers it. Where that test is not built yet, the row says
so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The table search summed branch gains each simulated with the other
       branch at code 0, so every two-branch state carried two code-0
       residuals. A residual 20 dB down and 90 degrees off tilts a state by
       8 degrees.
     - high
     - Residual at code 0 at least 35 dB below full code at every corner,
       with the active cascode gate pulled to vss. Candidates were
       G(a,0) + G(0,b) - G(0,0) from whole-channel runs, which still missed
       the loading of one branch by the other by up to 1.4 deg. They are now
       predicted by the model's connected block networks, targets are
       anchored on the predicted state 0, and the chosen entries and their
       one-code neighbours are simulated on the whole channel.
     - ``search`` bench: rows ``search_prediction_phase_tx/rx`` (0.5 deg)
       and ``search_prediction_gain_tx/rx`` (0.1 dB). ``states`` bench: rows
       ``tx_residual`` and ``rx_residual`` at every corner.
   * - R2
     - The cardinal states (0, 4, 8, 12) have the minor branch at code 0 and
       carry the hybrid quadrature error, the PIVA sign error and the
       residual untrimmed, so state 12 could leave the 11.25 degree window
       at ss_hot.
     - high
     - Absolute budgets for hybrid quadrature (90 +- 2 deg) and PIVA sign
       (180 +- 3 deg) at the worst corner, residual 1 deg.
     - ``states`` bench prints the phase error of each state; rows
       ``tx_steering`` and ``rx_steering`` at every corner.
   * - R3
     - With the square-root law a two-branch state at 45 degrees runs both
       VGAs at code 8 and could be the max-gain state, with 2.7 dB less
       P1dB than an on-axis state.
     - high
     - The search caps every two-branch gain at the largest on-axis gain, so
       the max-gain state has one branch at full code, and the max-gain state
       is named from the measured gains.
     - ``search`` bench prints the max-gain state of each direction;
       ``p1db`` row on it at every corner; ``make p1db-all-states`` at the
       slow corners (recorded in ``doc/records``).
   * - R4
     - mu at the ports can read above 1 while a VGA port reflects more than
       1 behind the hybrid and PIVA.
     - high
     - Each VGA stage alone holds mu above 1 from 1 to 60 GHz, every code and
       both directions. The vga brings out its source ground and bypass
       return, and vga_stage adds 40 pH of ground inductance.
     - ``stability`` bench: rows ``stability`` and ``vga_stability``, and on
       the drawn core alone ``core_stability`` (row ``core_vga_stability`` of
       ``signoff/core.toml``). ``make kick`` kicks the biased channel at
       ff_cold with a supply step and a PIVA sign edge in each direction,
       recorded in ``doc/records/kick.txt``.
   * - R5
     - Cascode gates on the raw supply let the cascode source follow the
       ripple, about -35 dBc, and the mirror diode at a higher VDS than the
       common-source device loses current.
     - high
     - Cascode-gate drivers on vcg, an rppd and cap_cmim filtered supply,
       mirror diode with a replica cascode, supply sensitivity budgeted.
     - ``ripple`` bench: sideband rows and rows ``tx/rx_gain_supply_sensitivity``
       (5 dB/V) and ``tx/rx_phase_supply_sensitivity`` (30 deg/V).
       ``current`` bench prints ``mirror_ratio``.
   * - R6
     - With one branch off the Wilkinson sees the mean of an on and an off
       VGA reflection, so the antenna match could reach -6.3 dB.
     - medium
     - VGA port match centred between its off and full-code gate capacitance
       (-12 dB worst), Wilkinson match -20 dB.
     - ``states`` bench prints ``rx_ant_s11_sNN_db`` for every receive state;
       row ``antenna_port_match`` at every corner.
   * - R7
     - Long 28 GHz transients at four corners exceed the CI time, and rfmode
       transients can stop on a small time step.
     - medium
     - Mismatch seeds run the states bench only, ripple takes one 10 ns
       window after 2 ns, P1dB takes 1.5 ns steps, and supply current takes a
       5 ns carrier-free transient.
     - CI prints the time of every bench run (``tools/bench_times.py``); the
       ``p1db`` bench runs a 21 ns whole-channel transient to its end at
       ss_cold.
   * - R8
     - The Wilkinson split and the PIVA and hybrid losses sit around the only
       gain stage, so the receive noise figure reaches about 14.6 dB at
       ss_hot against the 12 dB stretch target.
     - medium
     - The stretch row is printed with its best figure where unmet.
     - ``noise`` bench over all 16 receive states at every corner, naming the
       worst state.
   * - R9
     - Kind models runs no DRC, LVS or extraction, so a layout fault in the
       drawn core would never be caught.
     - medium
     - Once drawn, vga and dacs get their own configuration of kind analog,
       and their layout keys in the channel configuration.
     - ``signoff/core.toml`` (kind analog) runs DRC, LVS and extraction on
       vga and dacs and holds rows ``core_vga_stability`` and
       ``core_supply_current``. Its planted fault leaves off the drain via of
       one DAC unit and is caught by LVS. ``signoff/phasor.toml`` simulates
       every channel row on the extracted core.
   * - S1
     - refl_load is never drawn, so no wire load reaches its coil-to-switch
       node. 5 fF there moves the off-state reflection enough to turn a
       180 degree sign step into 190 degrees.
     - high
     - The undrawn leaves (hybrid, refl_load, wilkinson) carry estimated wire
       loads on their internal nodes, and the PIVA is centred with them in
       place. Only vga and dacs, which will be drawn, keep their wire loads
       outside the leaf.
     - ``benches/blocks/piva.sp`` prints the sign step: 180.5 deg at tt
       with the 5 fF switch-node load in place, and 190.5 deg in a copy with
       that load removed, so the case held. The ``states`` bench runs on the
       loaded schematic at every corner.
   * - S2
     - The extracted core loses rfmode=1, since it has no layout shape, so
       the final rows would run without the RF gate resistance.
     - high
     - signoff carries rfmode=1 over to each extracted finger by its
       terminal nets. Since the kit's RF model adds one fixed gate resistance
       to each instance, the single fingers that Magic extracts would carry
       far too little of it, so ``layout/merge_fingers.py`` merges the
       extracted fingers back into the schematic's devices (the schematic's
       instance parameters, including rfmode=1, with the extracted terminal
       nets and the extracted wiring capacitance kept), and the channel and
       the core are simulated from that netlist.
     - ``rfmode`` bench in both configurations: rows ``vga_rf_fingers``
       (at least 320) and ``vga_rf_fingers_without_rfmode`` (at most 0) on
       the netlist that is simulated. The planted fault
       ``vga_device_without_rfmode`` strips rfmode=1 from M1 and is caught
       by the second row. ``tests/test_merge_fingers.py`` covers the merge.
   * - S3
     - The P1dB sweep started at -12 dBm, where a channel with a true P1dB of
       -7 dBm is already 0.3 dB compressed, so it would read -5.9 dBm and
       pass.
     - high
     - The ``p1db`` bench adds a first step at -30 dBm and measures the 1 dB
       drop from the gain of that step.
     - ``p1db`` bench; ``tests/test_measure.py`` shows the -7 dBm case read
       correctly with the small-signal step and wrongly without it.
   * - S4
     - The model has no means of predicting every state's ripple sidebands or
       the 26 to 30 GHz errors, and S-parameters at two DC supplies would
       include cascode-gate sensitivity that the 20 ns filter removes at
       100 MHz.
     - medium
     - The model must sweep its blocks from 26 to 30 GHz, derive supply
       sensitivities that include the bias filters' response at the ripple
       harmonics, and check the max-gain states against the ``ripple`` bench.
     - ``model`` bench: block S-parameters from 26 to 30 GHz at each
       corner, the VGA's supply change split into gate bias, cascode gate
       and drain feed, each scaled by its node's AC response at 100, 300 and
       500 MHz, and the max-gain states' sidebands in the stretch rows
       ``model_tx_ripple_sideband`` and ``model_rx_ripple_sideband``.
       ``python3 -m phasor.compare`` prints the difference from the
       ``ripple`` bench at each corner of a sign-off run.
   * - V1
     - Supply ripple reached the common-source gates through the input
       coupling capacitors, whose only bias path was 10 kohm into 0.5 pF, so
       about 80% of each supply step landed on VGS. Sidebands were -39.1 dBc
       TX and -29.2 dBc RX at tt, and -28.3 dBc RX at ss_cold.
     - high
     - Each common-source gate takes its bias through a 2 nH coil in
       vga_stage, the bias node carries 38 pF, the PMOS copy a 19 pF
       gate-source capacitor, and the PIVA gate inverters run from a 20 ns
       RC-filtered supply (``doc/design_notes.rst``, VGA and passive blocks).
     - ``ripple`` bench: rows ``tx/rx_ripple_sideband`` and the four
       supply-sensitivity rows at every corner. ``make ripple-all-states``
       runs every table state of both directions at ss_cold and ff_cold,
       recorded in ``doc/records/ripple_all_states.txt`` with its misses.
   * - V2
     - At full code and 1.08 V, M1, its replica and the PMOS copy left
       saturation at ss_hot and ss_cold, the copy lost 18% of its current,
       and the average gain sat 0.4 dB from its limit.
     - high
     - Cascodes of 144 um for more VDS on M1, the copy feeding the replica
       node with no switch in series, and a full-code branch current of
       7.2 mA.
     - ``saturation`` bench (node voltages by net name, VDSAT from a kit
       device of the same size at the probed bias): six rows, each at least
       0 V at every corner. Least margins on the extracted core are 25 mV
       (M1) at ss_cold, 43 mV (replica) at ss_cold and 68 mV (copy) at
       ss_hot.
   * - V3
     - The 10 fixed mismatch seeds reached 5.72 deg RX at ss_hot, set by a
       1:32 replica at minimum size and by RF devices written with m=8,
       which share one mismatch draw.
     - high
     - The replica is two 12 um stacks at 1:24, and each RF device is eight
       separate instances, as drawn.
     - ``states`` bench with 10 seeds: rows
       ``tx/rx_rms_phase_error_mismatch`` at tt and
       ``tx/rx_rms_phase_error_mismatch_ss_hot`` at ss_hot (at most 6 deg).
   * - V4
     - After a tx edge neither direction was biased for tens of
       nanoseconds, the new direction settled in about 150 ns with a 23%
       current overshoot, and the kick bench kicked an unbiased amplifier.
     - high
     - The replica cascodes are always on, the cascode-gate drivers run from
       an RC-filtered supply with only 2 kohm before each cascode gate, and
       both replicas and the bias node stay biased through a direction
       change. The kick bench now kicks the biased channel.
     - ``switch`` bench in CI (tx edge of 100 ps each way, carrier-free):
       rows ``tx/rx_switch_settling`` at most 100 ns at every corner, 36 to
       56 ns on the extracted core. ``make switch-carrier`` times gain and
       phase settling with the carrier on at tt and ss_hot, 54 to 72 ns on the
       extracted core, recorded in ``doc/records/switch_carrier.txt``. ``make kick`` at ff_cold,
       recorded in ``doc/records/kick.txt``.
   * - V5
     - The p1db and ripple benches used the typical max-gain state at every
       corner, but at ss_hot another state had the most gain.
     - medium
     - Each of these benches runs the 16 states at its own corner
       (``benches/lib/max_gain_state.ngs``), names the max-gain state and
       prints it.
     - ``p1db`` and ``ripple`` benches print ``tx_max_state`` and
       ``rx_max_state`` at every corner.
   * - V6
     - The current bench wrote the DAC full-code current as a constant, and
       this review called the kick bench not built.
     - low
     - The current bench measures the DAC full-code current with a probe
       DAC on its own supply. The kick bench is built (R4).
     - ``current`` bench prints ``dac_full`` and ``mirror_ratio``;
       ``tests/test_post.py`` checks the ratio.
   * - W1
     - Saturation rows read through device names fail on the extracted core,
       which renumbers and splits devices, and an ngspice error in the
       current bench would void the supply-current row with them.
     - medium
     - Node voltages by net name, and device quantities from a kit device of
       the same size at the probed bias, in a bench of their own.
     - ``saturation`` bench, six rows at every corner.
   * - W2
     - A carrier-on switch bench of 300 ns at 1 ps steps costs about 19
       minutes a corner.
     - medium
     - A carrier-free switch bench in CI on currents and bias nodes, and the
       carrier-on settling as a recorded make target.
     - ``switch`` bench, rows ``tx/rx_switch_settling``; ``make
       switch-carrier``.
   * - W3
     - A signed model-agreement figure passes TX +0.2 and RX -3.0 deg.
     - medium
     - The figure is the larger absolute difference of the two directions.
     - ``model`` bench, row ``model_agreement``; ``tests/test_model.py``
       checks both orders and both signs.
   * - W4
     - The residual and search-prediction rows stood pending with no part of
       the work to close them.
     - low
     - The residual rows went with the drawn core, the search-prediction
       rows with the model.
     - ``states`` bench, rows ``tx/rx_residual``; ``search`` bench, rows
       ``search_prediction_*``.
   * - W5
     - A stepping bench with phase_ctrl in d_cosim printed figures that no
       row judged.
     - medium
     - Own rows at every corner: stepping failures at most 0, and each step
       settled within 100 ns.
     - ``stepping`` bench, rows ``stepping_failures``,
       ``rx_step_settling``, ``tx_step_settling`` and ``reset_settling``.
   * - C2
     - The coils did not change with temperature, so every coil kept a Q of
       15 at every corner, and the PIVA, whose sign step magnitude and
       invert-state loss grow fastest with coil resistance, was judged on
       coils too good at ss_hot.
     - medium
     - Each winding's resistance takes half of TopMetal2's temperature
       coefficient (tc1 = 1.9e-3 from 27 C), which gives Q about 17.2 at
       -40 C and 13.1 at 105 C.
     - ``tests/test_coils.py`` finds Q and the resistance of each winding
       at -40, 27 and 105 C in ngspice. Every row of both configurations
       runs on the law.
   * - B5
     - A DC temperature coefficient put on a skin-effect resistance. The
       whole 3800 ppm/K of TopMetal2 gives Q 11.6 at 105 C and 20.1 at
       -40 C, so the cold corners would come out optimistic and the hot
       one pessimistic.
     - medium
     - Half the coefficient, since the resistance goes as the square root
       of the resistivity, which gives 13.1 and 17.2 (the square root of
       the linear law itself gives 13.2 and 17.4). The datasheet, the
       README and ``spice/coils.spice`` call the law an estimate.
     - ``tests/test_coils.py`` holds the resistance at -40 and 105 C within
       0.5% of 1 + 1.9e-3 (T - 27).
   * - C7
     - The least mu falls at 1 GHz, where the DC-blocked stage is passive,
       so it says nothing of the margin in band. ``make states`` ended on
       signoff's console lines, which cut the per-state figures short. The
       kick record and the other records in ``doc/records`` predated the
       last circuit change.
     - low
     - The stability benches print the least mu above 5 GHz as well.
       ``make states`` prints a table of every state of both directions
       (``phasor/states_table.py``). The kick record is made again. The
       other records (P1dB and ripple of every state, carrier-on switching,
       crossings) are not, and each names the commit it ran on.
     - ``stability`` and ``supply_stability`` benches: figure
       ``mu_min_above_5ghz``. ``tests/test_states_table.py`` checks the
       table on known states and against the states bench's own figures.
       The kick bench's own row, and ``make kick``, whose record
       ``doc/records/kick.txt`` holds every figure at all four corners.
   * - C8
     - A checkout whose path holds a capital letter could not run a bench.
       ngspice lowercases the value that ``set`` gives a variable, so
       ``set project = "$ROOT"`` lost the case and the table loader was not
       found. It lowercases a ``.model`` line with its quoted strings as
       well, so the stepping bench's d_cosim path lost it too.
     - medium
     - Every bench takes the project path with ``setcs``, which keeps the
       case. The stepping bench's d_cosim model names a link in its run
       folder, which the control section points at the compiled logic.
     - ``tests/test_checkout_case.py`` loads the phase table and the
       stepping bench's co-simulation from a folder with capitals, and
       shows that ``set`` fails there. A clone
       in /tmp/CapsDir/Phasor met every row of the states and stepping
       benches at tt.
   * - C1
     - The ideal bench source was the IP's only RF ground on vdd. Every
       drain feed coil and bypass returned to vdd and nothing held vdd to
       vss, so with vdd fed through 1 nH and 0.5 ohm the RMS phase error
       was 7.8 deg TX and 15.6 deg RX at tt, the code-0 residual +3.0 dB
       and only 5 RX states were steered. A decoupling node shared by the
       a and b feeds of a stage raised the residual from -40 to -26 dB
       even on the ideal supply.
     - high
     - Each drain feed returns to a rail of its own, fed from vdd through
       2 ohm and held by three 0.8 pF capacitors, each series-resonant near
       28 GHz with its own 40 pH return. vdd has 50 pF damped by 4.5 ohm
       and three 0.8 pF capacitors of its own, 0.041 mm2 of MIM in all.
       The datasheet states the supply network that the IP is specified
       with and what you must add.
     - ``supply_states`` bench: 12 own rows at every corner against the
       limits of the specification's rows. ``supply_stability`` bench:
       row ``supply_stability``. Both feed the pin through
       ``benches/lib/supply_network.spice``.
   * - C4
     - The kick bench gated nothing and could not tell ringing from a slow
       tail. Its 0.80 at ff_cold was the PIVA gate's edge still moving on a
       40 uV early RMS, its 200 ps moving average and 1 ns windows removed
       a supply resonance, and its record was cut short.
     - medium
     - The kick runs behind the supply network. Each node's RMS is taken
       about its own least-squares line in windows of 6 ns, 1 to 7 ns and
       11 to 17 ns after the kick, and only nodes above 10 uV of early RMS
       count. An exponential tail still reads exp(-10 ns / tau), so the
       RC-only bias nodes mirror and vcg are not probed (listed in
       ``signoff/pending``), and the sign_i tail at ss_hot is noted in the
       design notes.
     - ``kick`` bench: row ``supply_kick_ringing`` at most 0.1 at every
       corner. ``tests/test_measure.py`` and ``tests/test_post.py`` check
       the windows on known decays and tails. ``make kick`` records every
       figure at all four corners.
   * - B4
     - With a supply network the stability sweep from 1 GHz cannot see the
       supply resonance, which falls at or below 1 GHz on vdd, a node that
       is no port. A 12 mA state step rings about 37 mV peak on 100 pF.
     - medium
     - The bulk capacitor's 4.5 ohm, near sqrt(1 nH / 50 pF), gives the
       network's resonance with the IP (0.67 to 0.71 GHz) a Q of 0.73 to
       0.99, from an AC run outside sign-off on commit e3f5b28 (extracted
       core). The ripple bench keeps its source at the pin.
     - ``kick`` bench with the network at every corner (the vdd pin is a
       probed node). ``supply_impedance`` bench: row
       ``supply_impedance_real``, least real part of the impedance into
       the pin, without the network, from 10 MHz to 60 GHz in every table
       state, at least 0 ohm.
   * - W6
     - The kick row named no figure or limit, and its windows and nodes
       could not see a 0.3 to 1 GHz resonance or the vdd pin.
     - medium
     - One figure, the worst late over early RMS over directions, kicks and
       nodes above 10 uV, the vdd pin included, after each window's linear
       trend, windows of 6 ns 10 ns apart, at most 0.1. No node above the
       floor is an error.
     - ``kick`` bench, row ``supply_kick_ringing``;
       ``tests/test_measure.py`` checks that no node above the floor fails.
   * - W7
     - A source raised so that the pin sits at the corner's supply holds
       for one state only, and not while the kick steps the source.
     - medium
     - The source sits at the corner's supply, and the pin drops up to
       6 mV in the heaviest state, the stricter case.
     - ``supply_states``, ``supply_stability`` and ``kick`` feed the pin
       from ``{vdd}`` through the network.
   * - W8
     - The impedance at vdd judged with the network in place hides a
       negative real part of the IP behind the network's 0.5 ohm.
     - medium
     - The impedance into the IP at its pin, driven by an ideal source
       without the network.
     - ``supply_impedance`` bench, row ``supply_impedance_real``.
   * - W9
     - One deck for both the locked rows at the pin and the network rows
       would contradict the locked rows' conditions.
     - medium
     - The network rows use decks of their own, which share the states and
       stability run scripts in ``benches/lib`` with the decks at the pin.
     - ``benches/supply_states.sp`` and ``benches/supply_stability.sp``.
   * - W10
     - The band sweep inside every states run, an RX P1dB sweep, two-branch
       ripple comparisons at every corner and the 6-bit benches would take
       CI past 30 minutes.
     - medium
     - Each part of the work carries its CPU budget. The supply rows add
       one states, one stability, one kick and one impedance run at each
       corner, about 16 CPU minutes in the ``make test`` run on commit
       fae14fc against a budget of 15, and that run took 21.3 minutes of
       wall time on 8 cores.
     - ``tools/bench_times.py`` in CI; the README gives each new bench's
       CPU time. The band and 6-bit parts are not built yet.
   * - C9
     - The supply-sensitivity rows, read 2 to 5 ns after ripple edges while
       the bias filters hold, were documented as static slopes.
     - medium
     - The documents name the window and state that a static change
       exceeds the rows' limits.
     - No row bounds it.
   * - C3
     - The model-agreement row cannot fail where the model approximates,
       since it connects S-parameters of the same subcircuits at the same
       bias as the channel run, and the model's ripple sidebands, its one
       approximation, read 1.0 to 1.9 dB optimistic with no row.
     - medium
     - Open. Not built yet.
     - Not covered yet.
   * - C5
     - The P1dB figure is a lower bound, because the sweep ends at 0 dBm
       with no state compressed, and its 1.5 ns steps cannot show a slow
       bias shift.
     - medium
     - Open. Not built yet.
     - Not covered yet.
   * - C6
     - The committed tables are not what their generator writes, and
       ``make tables`` picks another RX table.
     - medium
     - Open. Not built yet.
     - Not covered yet; listed in ``signoff/pending``.
   * - B1
     - Amplitude steps for tapering cannot be reached from 4-bit branch
       codes.
     - high
     - Left out of this revision, planned with the four-element tile.
     - Not covered yet.
   * - B2
     - A small PIVA coil flattens the sign step over the band but moves its
       magnitude out of budget with the switch's on-resistance at the
       corners.
     - high
     - Open, for the band work.
     - Not covered yet.
   * - B3
     - The CI time of the band and 6-bit benches was underestimated.
     - high
     - The 6-bit search is a recorded make target, and the 6-bit states
       bench is split by direction.
     - Not built yet.
