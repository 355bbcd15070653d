Design review findings
======================

The plan was reviewed twice. The first review, before any design work, gave the findings R1 to R10, which were fixed in the plan. The second review gave the cases C1 to C5, found by reading the plan and the specification without simulating. This table keeps the state of each one in the project: the failing case in short, its severity, what we do about it, and the test or run that covers it. Where that test does not exist yet, the row says so and names the step of the order of work that adds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The kit's DRC deck limits the total MIM area of a chip to 174,800 um² (MIM.gR), and a uniform unit capacitor needs more than 600 pF for the noise row.
     - high
     - Total MIM area, dummies included, is a hard constraint of the capacitance allocation, which scales each integrator by sqrt(n_i/a_i) and picks the section order and damping types for least noise.
     - Partly built. ``hoybq allocate`` reads MIM.gR and MIM.g from the kit's DRC values, keeps the total with dummy strips under 174,800 um² (173,049 um² for the committed allocation, the input hold's two sampling capacitors included), and refuses a search whose least area lies above it (``test_allocation_over_mim_gr_is_refused``). Cells over MIM.g are refused (``test_quantise_refuses_small_and_oversized_cells``). The noise target is not met within the area: 131.6 uVrms at fast_hot against 115 (see the capacitor design notes, miss noise_target_115uv). signoff drc on the first biquad array comes with the first biquad (step 4).
   * - R2
     - The eight OTA positions see different loads and feedback factors, and the four output OTAs settle in series in one phase, so one shared OTA leaves charge unsettled.
     - high
     - One unit OTA (hoybq_ota), whose core is scaled by N at each position with one bias leg (hoybq_ota_xN). The cells for N = 1, 2, 3 and 6 are built. N per position comes from the capacitance allocation.
     - Partly built. ``design/capacitors.toml`` gives C_Leff, beta, the load, beta and delivered charge of each phase from the sections' branch table, the largest step and N for the hold and all eight positions, with the unit's tail current and gm taken at the bias tree's least current (``test_settling_needs_more_units_for_more_load``, ``test_one_unit_settles_like_the_plan_says``). The settling bench per position, at slow_cold and at the ff/wcs/85 °C/3.0 V crossing, comes with the first biquad (step 4).
   * - R3
     - Supply current did not close, because a folded cascode draws twice its folding current and must fold at least its tail current to slew both ways.
     - high
     - The unit OTA folds 1.2 times its tail current (2.50 uA against 2.07 uA at tt). A position OTA draws 5.0 uA a core and 1.5 uA for its one bias leg, so the 21 cores in 9 positions draw 119.0 uA of the 140 uA of OTA current. The bias spread is held to ±15 % by the CTAT leg.
     - The ota bench prints both slew rates into 20 pF and the lowest folding-branch current while slewing (fold_min_ua), at every corner in signoff. The bias cell's CTAT leg flattens the temperature slope, but rppd's ±10 % and the VGS spread leave -18.3 to +19.8 % over the crossings, temperatures and mismatch (see the bias design notes), so the ss/bcs/85 °C crossing takes +20 %, not +15 %. This is the listed miss bias_spread_15pct. The supply bench comes with the whole filter (step 5).
   * - R4
     - The noise margin was spent at fast_hot, and trnoise ignores the seed, so a met noise row could fail at random.
     - high
     - Noise target 115 uVrms at fast_hot, with kT/C sources as seeded trrandom sources. See also C5 below, which carries this further.
     - Not built yet. The twenty repeated noise runs and the single-integrator kT/C check come with the noise bench (step 5).
   * - R5
     - CI time did not close on two cores.
     - medium
     - Transients start from a saved operating point, lengths are counted in periods, and `.ci/run` prints the time of each stage. The per-period cost is measured, first on one OTA in an SC integrator (see the OTA design notes).
     - `.ci/run` prints the stage times. The run on two cores with `taskset -c 0,1` is repeated as the filter grows.
   * - R6
     - Parallel Optuna runs with a fixed seed gave different optima.
     - medium
     - Ask and tell in fixed batches, told back in trial order, with the result committed.
     - Not built yet. The repeat test on two workers comes with the Optuna sizing (step 6). The first sizing is hand-written.
   * - R7
     - At 40 % duty the short phase leaves too few time constants after slewing.
     - medium
     - The CLK duty cycle is 45 to 55 %, and settling is budgeted at 45 %.
     - Not built yet. tones at 45 % and 55 % duty come with the whole filter (step 5), see also C4.
   * - R8
     - The slowest settling is at a crossing that was not a CI corner or a sizing constraint.
     - medium
     - Every crossing is a constraint of the device sizing and is run once outside CI.
     - Partly built. ``python -m hoybq.simulation.crossings`` runs the bias bench at the four crossings of ``design/crossings.toml`` and the CI corners, at 0, 27 and 85 °C over 10 mismatch samples, on the extracted bias cell (see the bias design notes). The OTA and the whole filter follow. The hand-sized OTA was simulated at the three CI corners only.
   * - R9
     - Tolerance centring would find no failing sample, because capacitor mismatch alone barely moves the response.
     - medium
     - Samples are judged against the mask narrowed by the transistor-level error budget, and an empty failing set is an error. C3 shows that this narrowing leaves no window at 1300 Hz, so the budget must change with it.
     - Not built yet. The unit test with no failing samples comes with the centring (step 7).
   * - R10
     - Choosing the damping type by a Q threshold picks badly, and the F-type high-pass alone holds 69 of 113 units.
     - low
     - The damping type of each section is chosen by noise and area in the capacitance allocation.
     - Built. The allocation searches both damping types of every section in all 24 orders. Table 4 is a fixture: ``test_mapping_reproduces_table4_with_the_papers_levels`` maps the paper's coefficients back to Table 4 within 1 %, and ``test_equal_peaks_do_not_give_table4`` records that our scaling rule differs from the paper's (miss table4_scaling).

Second review
-------------

Each case below holds for the plan as written, checked by hand against the plan. None of the blocks that it concerns is built yet, so none could be simulated. Each is listed in `signoff/pending` as a `miss:` row until the block that it names is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - C1
     - Nothing holds the input for a whole period, but the Fleischer-Laker K(z) assumes a held input. A capacitor that samples IN half a period late turns 1 - z^-2 into 1 - z^-1.5, which is 2.45 dB low at 1300 Hz (2 sin(0.75 x) against 2 sin(x), x = 2π·1300 Hz·T, by hand). A staircase input hides this.
     - high
     - A full-period sample-and-hold (hoybq_hold) before the first section, with its noise, settling and current in the budgets, or a first section whose every input branch samples IN on the same edge. The capacitor mapping decides which.
     - Partly built. The mapping keeps the full-period hold (see the capacitor design notes). ``test_held_output_follows_k_of_z_and_sinc`` runs an ideal-switch deck of two of the paper's sections and two of ours, fed by a continuous sine through an ideal full-period hold, and matches K(z)·sin(x)/x within 0.02 dB at 830, 1300 and 2000 Hz. tones on the first biquad comes with the first biquad (step 4).
   * - C2
     - No bench powers the macro up. The bias bench is an .op and the filter transients start from a saved operating point, so a start-up device that is too weak or turns off too early passes every row.
     - high
     - bias.error_pct is also taken at the end of a transient that ramps VDD from 0 V with every node discharged, once in 1 us and once in 10 ms, at every corner. One whole-filter run starts the same way. The unit OTA's own bias already has no zero-current state (see the OTA design notes).
     - Partly built. ``test_bias_leaves_the_zero_state`` ramps the unit OTA and the position OTA of six cores from 0 V in 1 us and 1 ms at slow_cold on the schematic. The bias bench takes error_pct at the .op, after both ramps, and 1 ms after the core is forced into its zero-current state, at every corner in signoff. Both ramps start the core even without its start-up device, so the held zero state is the part that tests it, and the planted fault startup_never_kicks (a kick device that never conducts) fails bias_current there. The whole-filter start-up run comes with the whole macro (step 5).
   * - C3
     - At 1300 Hz the mask is 0.40 dB wide, so no response has more than 0.20 dB of margin. Narrowing it by the 0.2 dB passband budget on each side leaves no window, so centring finds no passing sample. A filter can also meet every row and still leave the mask by 0.19 dB of circuit error.
     - high
     - Finite gain, settling, parasitics, charge injection and mismatch share one design budget of 0.10 dB, below the margin that the coefficients reach. Centring narrows the mask only by the errors it does not sample, and an empty passing set is an error like an empty failing set.
     - Not built yet. The centring tests with an empty passing set and an empty failing set come with the centring (step 7). The gain error against the budget goes into the datasheet with the tones bench (step 5).
   * - C4
     - The tones bench names no level, load, source resistance or duty cycle, so it can pass with small tones and no load while a full-level signal into 5 pF at 45 % duty makes the OTAs slew past the settling budget.
     - high
     - tones runs at the full allowed level (0.25 Vrms) with 1 kOhm at IN, 5 pF on OUT, 10 pF on VCM, and at 45 % and 55 % duty, and prints the worst. The last OTA is sized with the 5 pF in its load. N per position is set with slewing in the settling time, from the unit's measured 0.10 V/us into 20 pF.
     - Partly built. The ota bench prints both slew rates at every corner. The allocation sets N at every position from the step of a full-level input (0.25 Vrms) with the 5 pF of OUT in the last OTA's load, slewing included (``design/capacitors.toml``). The settling bench per position comes with the first biquad (step 4) and tones in signoff with the whole macro (step 5).
   * - C5
     - The binding noise row is read from a short random record, partly from trnoise, which ignores the seed. A filter with 165 uVrms of true noise reads below 150 uVrms in about one draw in four.
     - high
     - Every noise source is a seeded sequence (kT/C per phase from trrandom, OTA white and 1/f noise from a seeded PWL), and the reading is corrected for the draw by passing the same sequences through the linear noise model.
     - Not built yet. The noise bench repeated with two seeds on one netlist (corrected figures within 3 %) and the single-integrator kT/C hand calculation come with the noise bench (step 5).

Review of the change to position OTAs and chain settling
--------------------------------------------------------

Two checks of ours at transistor level changed the plan: the cascade settles as one chain in phase 1, and a section with whole unit OTAs cost too much CPU a period. A review of the changed plan then gave the cases D1 to D5. This table keeps the state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - M1
     - The hold, s1.2, s2.2 and s3.2 settle as one chain in phase 1, far slower than each alone, and s2.2's phase-1 load was lumped with a capacitor that hangs on it only in phase 2.
     - high
     - Loads, beta and delivered charge of each phase from the sections' branch table; a transistor-level chain bench driven by a full-level sine from its steady state; a chain model in the allocation, with the settling accuracy from the error budget.
     - Built. ``c_load_pf``, ``beta_phase`` and ``charge_pc`` in ``design/capacitors.toml``. ``test_phase_loads_of_a_small_cascade_by_hand`` holds the loads and betas of each phase and C_Leff that the allocation's code gives for a small cascade of round capacitors to a hand calculation from the branch table, and ``test_committed_phase_loads_agree_with_their_capacitors`` checks the committed file against its own capacitors. The pin's 5 pF loads the last section's output alone, not its V1 (``test_pin_loads_the_last_output_and_not_its_v1``). The chain model (``hoybq/flow/chain_model.py``) sets the cores of the eight best choices, and reads the chain bench's time to 0.1 % within 2 to 6 % at the crossing (``test_settling_times_agree_with_the_chain_bench_within_10_percent``). On its cores the chain bench leaves at most 0.058 % at the ff/wcs/85 °C crossing with the least bias, against 0.176 % before, with the same 21 cores (capacitor design note, Settling of the chain).
   * - M2
     - An all-pass section with 9 unit OTAs cost 2.1 s of CPU a period, and 5.6 times more finger-split as Magic extracts.
     - high
     - Position OTAs with one bias leg, one device a kind, and a merge of exactly parallel devices for extracted netlists.
     - Built. ``hoybq_ota_x2``, ``_x3``, ``_x4``, ``_x6`` and ``hoybq.simulation.merge`` (OTA design note, Simulation cost): the extracted cell of six cores costs 1836 ms a period unmerged and 114 ms merged in the SC integrator bench. The chain bench of the whole cascade runs 13 periods in 39 to 57 s of CPU on the schematic.
   * - D1
     - A multitone of 0.25 Vrms in all peaks at 1.3 to 1.9 V at OUT and clips.
     - high
     - IN is 0.354 V peak, and the multitone level keeps every OTA output within the scaled 0.93 V.
     - Partly built. The chain bench and ``benches/tones.py`` use single full-level tones (0.354 V peak), one run each. The multitone comes with the tones bench of the whole filter (step 5).
   * - D2
     - A switched capacitor is reset every period, so its driver delivers C times the whole output voltage, not C times the step, and a check driven by steps from rest hides it.
     - high
     - Reset charge per phase from the branch table, and the chain check driven by full-level sines from their steady state.
     - Built. ``charge_pc`` gives 30.9 pC at s2.2 in phase 1 against 12.9 pC by load times step (``test_switched_capacitors_take_the_whole_voltage_and_held_ones_the_step``), and the chain model carries every capacitor's charge from phase to phase (``test_a_reset_capacitor_takes_the_whole_voltage_at_the_phase_start``). The chain and tones benches start from the periodic steady state. The tones runs put the settling share at 0.03 dB near 0.33 % of phase-end error at 2000 Hz and 0.14 % at 3950 Hz, and the allocation settles to 0.1 % by the chain model.
   * - D3
     - The CI table did not close: the plan's linear cost gave 67 to 78 minutes, the slowest mode needs about 118 periods, and a deck bench simulated every extracted finger.
     - high
     - Fits with the designed poles as damped sinusoids, every filter bench on the merged netlist, budgets at 4 s a period.
     - Partly built. The ota benches of two or more cores run merged in signoff. ``benches/tones.py`` fits the designed poles as damped sinusoids from period 12, and its VCVS deck reads K(z) within 0.00042 dB that way from rest. The filter benches on the extracted macro come with the whole macro (step 5).
   * - D4
     - The cheap row for the quartered unit was held against the 115 uV target, which the clean design already misses.
     - medium
     - The row holds the linear model's noise of the drawn capacitors against the noise row's fixed 150 uV.
     - Not built yet. The fault and its row come with the whole macro.
   * - D5
     - The allocation used 173,045 of 174,800 um² of MIM, and the ping-pong hold needs two capacitors of about 4.4 pF for its 30 uV share.
     - medium
     - The allocation counts the hold's two capacitors and their dummies in the MIM area and the hold's OTA noise in its share.
     - Built. Two 4.49 pF capacitors and 6,900 um² with their dummies, inside 173,048 um² in all (``tests/test_hold.py``). signoff drc on the whole macro comes with it.

Of the smaller points, the chain bench judges the real phase of 0.45 T less two gaps (13.66 us). One bias leg a position no longer averages the legs' mismatch, and the IBIAS node of six cores carries six times the sinks' gate capacitance, which the bias bench's unit-diode load does not show. Neither has a run yet.

Review of the change on 24 December, fourth turn
------------------------------------------------

A layout review of the position OTAs and a check of our own of the phase-1 chain changed the plan again: the OTAs are redrawn matched and compact before a section uses them, and phase 2 is covered at both duty limits. A reviewer then read the whole plan for faults between its parts, mostly around the VCM cell, by hand calculation and with a VCM node added to a copy of the chain model. Nothing of E1 to E5 ran at transistor level, and none of the blocks that they concern is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - E1
     - Each section's A and the all-pass's J return their plates to VCM at both phase edges with the same sign, 11.0 to 25.8 pC an edge at the full-level input. A small class-A buffer leaves VCM millivolts off at the phase end or kicks it by 0.23 to 0.52 V.
     - high
     - VCM becomes a node of the chain model and the VCM cell sits in the chain bench in both phases at both duties. The buffer is sized from that run for a kick of at most about 75 mV and VCM within 0.1 % of the smallest step at each phase end. VCM plates stay off NMOS-only switches until the kick is known.
     - Not built yet. The chain and tones benches with the VCM cell in place of the ideal source come with the sections and the VCM cell (order of work, item 8).
   * - E2
     - What VCM keeps of each edge's charge rides on OUT, up to 0.35 dB at 830 to 2000 Hz against VSS, while a tones bench that samples OUT once a period after VCM recovers would pass.
     - high
     - One VCM line for every plate and non-inverting input, IN driven against the VCM pin, and the tones bench reading OUT against VCM over the whole period.
     - Not built yet. The VCM bench and the tones bench on the real VCM come with the VCM cell, and the whole macro's tones after it.
   * - E3
     - Couplings onto a virtual ground act as B, D, E, K or L. 10 fF moves the cascade by 0.012 to 0.017 dB at 830 to 2000 Hz and 0.133 dB at 3950 Hz, and a capacitor bench that reads only MIM units misses them.
     - medium
     - INN between VCM shields over a VCM plane to the array, OUT outside it, no signal wire beside a virtual ground, and the capacitor bench adds every extracted signal-to-virtual-ground coupling into K(z) as its branch.
     - Not built yet. The pins and shields come with the OTA redraw, the coupling in the capacitor bench with the first biquad.
   * - E4
     - 70 periods a tones run cannot be fitted. With the pole columns and 150 Hz tone spacing the condition number stays above 100 until 128 periods (seven mask points) or 168 (eleven tones), so the tones stages alone take 74 to 86 minutes on 2 cores.
     - high
     - The CI table is computed from the project's record lengths for the real tone sets and the first extracted biquad's cost, in a test that fails above 60 minutes. Per-section tones stay out of CI, and the cost per period is cut first.
     - Partly built. ``benches/tones.py`` picks the shortest record whose fit has a condition number of 100 or less (``tones.record_for``). The forecast test comes with the first extracted biquad.
   * - E5
     - The hold samples IN against VCM, so VCM noise from the buffer's whole bandwidth folds into the band, 23 to 45 uVrms at fast_hot.
     - medium
     - A filter capacitor on the divider, the folded part counted in the VCM share, and the noise bench's VCM source stepped at about 1.5 us.
     - Not built yet. It comes with the VCM cell's noise bench and the whole macro's noise bench.

Third review: the landing of the position OTAs and the chain's settling
-----------------------------------------------------------------------

The landing of the position OTAs and of the cascade's settling was checked side by side with decks of the reviewer's own, written without the project's code, and by a new user's first hour with the repository. Every figure that the review re-derived held (the phase-1 chain at s1.2, K(z) of the four sections, the MIM area, the cores and the 119.0 uA). The table keeps the defects that it found and what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - F1
     - The capacitor and coefficient notes were not valid reStructuredText: the chain bench's table had raw tones output for rows, ``|K(z)|`` read as a substitution, and the Table 4 style tables still showed an E-damped band-pass and capacitors up to 5 fF off the file. The OTA note said that the input pair was interleaved over all its fingers, where the layout draws four blocks ABBA.
     - medium
     - The tables of capacitors, positions and noise are generated from the design files by ``python -m hoybq.flow.tables`` (``make tables``) into ``doc/generated/``, which the notes include. The chain bench's table has its rows back from four runs on the committed capacitors, and the OTA note says what is drawn.
     - Built. ``test_note_parses_without_a_warning`` parses every file under ``doc/`` with docutils and fails on any warning, ``test_a_broken_file_is_named_with_its_line`` shows that it finds one, and ``test_committed_tables_equal_the_design_files`` regenerates the tables and compares them.
   * - F2
     - Bad inputs passed or hung: the merge wrote a netlist with no MOS device, a file that was not UTF-8 ended in a traceback, ``--refit`` with no earlier run said that ngspice wrote no data, and ``hoybq check`` named one mask entry two ways.
     - medium
     - Each fails in one line that names the file or option and the problem. Every float option refuses nan and inf, and the design files are read as UTF-8 with a one-line error.
     - Built. ``test_a_netlist_without_a_mos_device_is_refused``, ``test_a_netlist_that_is_not_utf8_is_refused``, ``test_a_design_file_that_is_not_utf8_is_refused``, ``test_a_bench_netlist_that_is_not_utf8_is_refused``, ``test_refit_without_an_earlier_run_says_so``, ``test_a_mask_entry_has_one_name_in_every_message`` and the non-finite option cases of ``tests/test_bad_input.py``.
   * - F3
     - Four tests passed with the code that they guard broken: the settling comparison with the cores' own output capacitance dropped, the tones reference with K(z) conjugated, the phase loads with ``feedback·(1−β)`` dropped, and the noise model with the OTA's direct term dropped.
     - high
     - The chain model takes each position cell's own capacitance from its unity-gain frequency into 10 pF on the extracted cell (capacitor design note, The chain model), and each guarded term has a hand calculation on a small case. Each probe is a patch under ``tests/cases/probes/`` that ``tests/test_probes.py`` applies to a copy.
     - Built. ``test_every_ota_carries_its_cells_own_capacitance_on_its_output_and_inverting_input``, ``test_reference_phase_of_a_small_low_pass_by_hand``, ``test_phase_loads_of_a_small_cascade_by_hand`` and ``test_first_ota_share_by_hand`` each fail on their probe (``test_the_test_fails_on_its_probe``). The hand calculation of the second OTA's share found a fault of the noise model, listed as ``miss:ota_noise_second_integrator``.
   * - F4
     - Phase 2 was not measured. At the crossing with the bias low, s1.2 needs 12.3 us to come within 10 uV, so at 55 % duty (13.66 us) it keeps about 1.3 us, and s3.2 reaches 2.85 V at the start of phase 2, past the OTA's 2.6 V swing.
     - high
     - The chain bench measures both phases, the range of every output against the OTA's swing, and each excursion past it with its depth, instant and phase-end error. The chain model runs the gap and phase 2 too, and ``benches/chain_ranges.py`` scans the band with it for each position's extremes in phase 2.
     - Built. Eight chain bench runs at 1976 Hz (slow_cold and the ff/wcs/85 °C/3.0 V crossing, bias 1 and 0.817, 45 and 55 % duty) and four at 900 and 1850 Hz, where the scan puts the outputs furthest out (capacitor design note, Phase 2). The worst phase-2 end is 4.6 uV (0.0022 % of the step), and every position that leaves the swing ends its phase within 0.054 % of its step. ``test_phase_2_settling_times_agree_with_the_chain_bench`` holds the model to the bench. At 900 Hz and 45 % duty phase 1 ends at 0.115 % at s3.2, past the 0.1 % band that the allocation holds at the loudest frequency alone, listed as ``miss:chain_settling_band`` with ``test_every_position_ends_phase_1_within_the_band`` as its failing case.
   * - F5
     - The tones bench stopped with "Timestep too small" at the floating plate s1_al as phase 1 rises, at the bench's own setting too, and no shunt got every run through. The switches carried no drain and source areas.
     - high
     - Every switch carries the areas that the kit's PCell draws, and every capacitor its bottom plate's capacitance to the substrate on the side away from the virtual grounds. The areas turned out to equal the model cards' own default for a one-finger device, so the bottom plates are what holds a floating plate in the gap.
     - Built. The tones bench completes without a shunt at five tones, at tt, slow_cold and fast_hot, 45 and 55 % duty (30 runs), and at the crossing with both biases at 45 % duty (10 runs), and the chain bench at slow_cold and the crossing at both duties (capacitor design note, Convergence and cost of the decks). With the bottom plates left out, tt at 830 Hz stops again at s1_al. ``miss:chain_deck_timestep`` is dropped. ``test_the_models_own_default_for_a_zero_area_is_the_same_strip`` and ``test_every_capacitor_has_its_bottom_plate_on_the_side_away_from_the_virtual_ground`` hold the two, and the maxstep study is in the same section.
   * - F6
     - The README gave no run times or core counts, said that ``make`` builds every view while the symbols come only from ``make views`` (which overwrites committed files), left out ``build/bench/``, presented the chain and tones benches as signoff benches, and ``hoybq optimise`` and ``hoybq allocate`` without ``--out`` overwrote the committed design files.
     - low
     - The README gives the stage times of a fresh clone on two cores, says what ``make views`` overwrites, lists ``build/bench/`` and says that the chain and tones benches are study benches on the schematic cascade. Every command writes under ``build/`` by default, and every option has a help line.
     - Built. ``test_every_option_has_a_help_line`` and ``test_help_describes_every_argument`` over every command line.
   * - F7
     - ``hoybq/`` held the design flow's steps and the simulation layer in one folder of 25 modules, and the clock period was a constant in two places.
     - low
     - The design flow's steps are in ``hoybq.flow`` and the ngspice runner, benches' code and measurements in ``hoybq.simulation``, moved in one commit that changes no behaviour. The clock period comes from the specification's ``clock_hz``, and the duty limits, gap and edges from ``design/clock.toml``, which the clock generator's issue will set.
     - Built. The whole test suite passes on the split with its imports changed, apart from three tests of the crossings and merge commands, whose expected messages begin with the module's name. Their three lines now expect the new names, in a commit of their own after the split.
