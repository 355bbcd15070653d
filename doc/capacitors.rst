Capacitors
==========

Each of the four sections is a Fleischer-Laker biquad (Fleischer and Laker, A family of active switched capacitor biquad building blocks, 1979), with its capacitors named A to L as in the reference paper's Table 4 (Cascade Synthesis of Switched-Capacitor Filters with Optimization, section 5). ``hoybq allocate design/coefficients.toml`` turns the optimised coefficients into capacitor values in units, picks the section order and the damping type of every section, sizes the unit capacitor of every integrator, splits every capacitor into unit cells, and counts the unit OTAs at every position. It writes ``build/design/capacitors.toml`` unless ``--out`` names another file, and ``make`` runs it after the optimiser. It first checks the coefficients against the specification (``--spec``, by default ``specs/voiceband.toml``) as ``hoybq check`` does, and refuses coefficients that miss the mask or the delays or have other section types. It prints the MIM area, the noise at fast_hot and tt and the OTA current, each beside its limit or target and marked met or missed. Where no order and damping choice can be built, it names the last choice tried and the section and capacitor that came out negative.

The biquad
----------

The first amplifier integrates on D and drives V1, the second integrates on B and drives Vo, the section's output. A section realises -K(z) with

  N(z) = D I z² + (A G - D I - D J) z + D J + A L (z - 1) + D K (z - 1)²

  Den(z) = D (F + B) z² + (A C + A E - D F - 2 D B) z + (D B - A E)

so that K(z) = N(z)/Den(z) and four sections in cascade give +K(z). Applied to the paper's Table 4, these two polynomials give its Table 3 final column to the printed digits (``test_table4_reproduces_the_final_column_of_table_3``). ``hoybq.flow.fleischer_laker.nodes`` solves the two integrators' charge equations for V1 and Vo, and ``transfer`` gives N and Den from a set of capacitors, which the kz bench will use.

.. list-table::
   :header-rows: 1

   * - capacitor
     - from
     - into
     - role
   * - D, B
     - V1, Vo
     - first, second virtual ground
     - integrating
   * - A
     - V1
     - second virtual ground
     - couples the integrators
   * - C
     - Vo
     - first virtual ground
     - closes the loop
   * - E
     - Vo
     - first virtual ground
     - damping of an E-type section
   * - F
     - Vo
     - second virtual ground
     - damping of an F-type section
   * - G, L
     - IN
     - first virtual ground
     - input branches, switched (G) and unswitched (L)
   * - I, J, K
     - IN
     - second virtual ground
     - input branches, switched without (I) and with (J) a delay, unswitched (K)

H is not used.

Mapping
-------

``map_section`` starts from B = D = A = 1. The damping capacitor and C follow from the denominator of K(z) (E-type: E = 1 - d2, C = 1 + d1 + d2; F-type: F = 1/d2 - 1, C = (1 + d1 + d2)/d2). G carries N(1), and the other input branches follow the section's form: I and J for the all-pass, I and L for the band-pass, K (plus I or J for any asymmetry) for the elliptic sections. A capacitor that would come out negative is refused, so a damping type that cannot realise a section drops out of the search. All eight combinations of section and damping type for our coefficients can be built.

Dynamic-range scaling then makes the peak over frequency of every OTA output, V1 and Vo of every section in cascade, equal to the peak at OUT. The section gains are redistributed for the Vo peaks (their product stays 1), and V1 is raised or lowered by scaling C, E, G, H and L against A. Finally the capacitors on each virtual ground are divided by the smallest one there, so each integrator has a smallest capacitor of exactly one unit.

The paper's Table 4 does not follow this scaling. It keeps each section's own gain, and its V1 peaks lie at 0.76, 1.00, 1.18 and 1.20 of its Vo peaks. With those levels taken from Table 4 itself, our mapping of the paper's coefficients gives every capacitor of Table 4 within 1 % (``test_mapping_reproduces_table4_with_the_papers_levels``). With our rule it does not, which is listed as the miss ``table4_scaling``.

Input sampling
--------------

The filter keeps the plan's full-period input sample-and-hold (hoybq_hold). The elliptic sections need the unswitched K branch for their pair of zeros, and the band-pass its unswitched L branch. Both take IN continuously, so a first section whose every branch samples IN on one edge would have to give them up for larger switched networks. With the hold in front, every branch sees one value per period and K(z) holds exactly. The ideal-switch deck of ``tests/test_fl_deck.py`` checks this with a continuous sine: two sections of Table 4 and our low-pass and high-pass, mapped from the optimised coefficients, follow K(z)·sin(x)/x within 0.0003 dB at 830, 1300 and 2000 Hz (``test_held_output_follows_k_of_z_and_sinc``, limit 0.02 dB).

Allocation
----------

The capacitors on one virtual ground can all be scaled by one factor without changing the transfer function. For each integrator i, the allocation computes the kT/C noise power n_i at OUT for a unit of 1 fF and its area a_i. Every switched capacitor (A, C, F, G, I, J) injects 2 kT C of charge per period into its virtual ground, which reaches OUT through that ground's charge response, the sections after it and the output's sin(x)/x, integrated over 0.3 to 3.4 kHz. The unit capacitor of integrator i is then set in proportion to sqrt(n_i/a_i), which gives the least total noise for a given area, and no unit goes below 20 fF. The estimate is made at fast_hot, 85 °C with capacitors at 0.9 of typical.

The OTAs' own noise is the input-referred density of the unit OTA (8.2 uVrms over the band at fast_hot, from ``design/ota_unit.toml``), spread flat over the band. At each virtual ground it is integrated like a charge on the switched capacitance there and also appears directly at its own output. N unit OTAs in parallel divide its power by N. On a small cascade the share of the first OTA agrees with a hand calculation by charge conservation (``test_first_ota_share_by_hand``). That of the second does not, because the model adds its direct part outside the section's loop, which takes Vo back to zero at DC (``test_second_ota_share_by_hand``, miss ota_noise_second_integrator). The VCM buffer and the input hold add the plan's estimates of 35 and 30 uVrms until those cells exist.

The kT/C model was compared on a single damped integrator (1 pF switched, 4 pF integrating, 0.5 pF damping) with the hand result 2 kT (Cs + Cd)/((Ci + Cd)² (1 - a²)), a = Ci/(Ci + Cd), which it matches, and with an ngspice transient of that integrator with ideal switches and a Gaussian noise source of variance kT/C in series with every switched capacitor, drawn anew at every phase boundary with a fixed seed (``tests/test_noise_transient.py``). Over 4000 periods the transient reads 54.6 and 51.6 uVrms for two seeds against the model's 54.1 uVrms, inside a ±26 % tolerance on the power that rejects a factor of 2. That transient builds in the same assumption of one independent kT/C sample per capacitor and phase, so it checks the response and the factor 2, not how the switches share their noise on a common virtual ground.

The whole sections are checked the same way. One ideal-switch transient holds all four sections of ``design/capacitors.toml`` at fast_hot (85 °C, capacitors at 0.9 of their allocated values), each with its input held at 0 and a kT/C source in series with every switched capacitor. The sources are drawn with numpy from a fixed seed, hold one value through each phase and change only while every switch is open. Each output is sampled once a period, after phase 1, for 6000 periods after 200 for start-up, and its variance is compared with what ``noise.section_parts`` gives over 0 to 16 kHz with the output hold divided back out (``noise.section_sample_power``, and ``test_output_variance_matches_section_parts_and_not_twice_or_half`` in ``tests/test_section_noise.py``). The samples are correlated over a few tens of periods, so 6000 periods hold between 411 (high-pass) and 1012 (band-pass) independent samples, and four spreads of the variance give the tolerances below. The first table is the model of ``design/capacitors.toml``, the second the readings of the test, which it prints (``pytest -rP tests/test_section_noise.py``, run of 24 December 2026). Every reading lies within 7.1 % of the model in power (power ratios of 0.929 to 1.062), and none would pass against twice or half of it. The file ran in 16 s on one core.

.. include:: generated/section_noise.rst

.. list-table:: Output noise of each section alone in the ideal-switch transient, fast_hot (uVrms, run of 24 December 2026)
   :header-rows: 1

   * - section
     - transient, seed 1
     - transient, seed 2
     - tolerance on power
   * - high-pass
     - 54.65
     - 56.74
     - ±28 %
   * - low-pass
     - 55.65
     - 55.85
     - ±22 %
   * - all-pass
     - 87.42
     - 93.45
     - ±19 %
   * - band-pass
     - 46.34
     - 46.28
     - ±18 %

Like the model, the series sources give every switched capacitor kT·C of charge in each phase. That is not quite true of the F damping capacitor in phase 1, where F connects Vo to the second virtual ground beside B and so closes a loop through its own OTA. Its switches then see F and B in series, and the charge around that loop has a variance of kT·F·B/(F+B). This charge moves Vo by itself over B, whereas a charge injected in the model moves Vo by itself over F+B, so in the model's terms F's phase-1 charge is kT·F·(F+B)/B rather than kT·F. In the reset of phase 2, F sees only itself and kT·F holds. An ngspice noise analysis of the loop (switch resistance, F and B of the high-pass, the low-pass and the all-pass around an ideal amplifier) agrees with this within 0.1 % and reads 7.3, 12.4 and 16.2 % above the series-source value, against 1 + F/B = 7.4, 12.4 and 16.3 % (``test_f_loop_noise_at_vo_follows_the_loop_charge``). On the built filter, whose four sections are all F-damped, the loop raises the kT/C noise at OUT from 113.26 to 113.64 uVrms, 0.67 % in power (``test_f_loop_raises_the_filter_ktc_noise``), and with the other shares of ``design/capacitors.toml`` the total at fast_hot from 131.63 to 131.96 uVrms. So the per-capacitor model reads 0.25 % low. Neither the model nor the allocation includes this correction.

For each of the 24 section orders and 16 damping choices, the allocation first sets the OTA cores at every position with a hand model of each position alone (slewing and one pole into its lumped load): at least what settles its step, then one more at a time where it lowers the OTA noise most, until the OTA share is 50 uVrms or the OTA current reaches 140 uA. The capacitor area that meets the 115 uVrms target follows. Where that area does not fit under MIM.gR (174,800 um² a chip, the kit's DRC value, dummies included, with 2 % kept free for quantisation), the allocation takes the whole budget and the noise that it gives. A choice that meets the target beats one that does not, then the least area wins, and among choices short of the target the least noise wins.

The hand model only ranks the choices. The best eight are then sized again with the chain model of the whole cascade (section Settling of the chain): the fewest cores that settle every position to 0.1 % of its step at the end of phase 1, then the cores for noise on top, then the chain once more from there, because the cores added for noise bring their own capacitance. A choice whose chain does not settle within the 140 uA is refused, and the refusal names the position that misses. The best of the eight by the same rule is the allocation.

Result
------

No choice meets 115 uVrms. The least noise, 131.6 uVrms at fast_hot, comes from the order high-pass (F), low-pass (F), all-pass (F), band-pass (F), with 173,049 um² of MIM including 10,164 um² of dummy strips and the input hold's 6,900 um², and 21 OTA cores in 9 positions drawing 119.0 uA. So the noise target gives by 16.6 uVrms (14 %), while the MIM area and the OTA current hold. The 150 uVrms row keeps 18.4 uV of margin on this estimate. The 384 choices and the chain model on the best eight run in about 40 s (``hoybq allocate design/coefficients.toml``).

.. include:: generated/noise.rst

The plan expected 80 uVrms of kT/C noise from 225 pF with a generic two-integrator model. Here 236 pF gives 113 uVrms at fast_hot, because the high-Q sections peak their internal noise and the allocation counts every switched capacitor with its own noise response. That alone leaves 20 uVrms (RSS) of the 115 uV target for the OTA, VCM and hold shares, which take 67 uVrms together, so the target needs more MIM area than the chip rule allows.

The input hold
--------------

The hold samples IN on one of two capacitors against VCM while the other is flipped around the hold's OTA for the whole period, so its output is valid for a whole period (ping-pong). Each held value carries the kT/C of one sampling, and the hold's OTA noise stays in its output, because the capacitors sample against VCM rather than against the OTA's input. Both reach OUT through the whole cascade, whose response is the same for every section order. The allocation sizes the two capacitors so that the two parts together meet the hold's 30 uVrms share at fast_hot, and counts them and their dummy strips in the MIM area before it sizes the sections' capacitors (``[hold]`` in ``design/capacitors.toml``).

.. include:: generated/hold.rst

The kT/C part is the sampled noise of variance kT/C a period, held, through the cascade: 2 kT/(C·fs) times the band integral of the squared magnitude of K·sin(x)/x, which ``test_kt_over_c_at_fast_hot_by_hand`` repeats from the file's capacitor. For a flat response the integral agrees with a quadrature of sin(x)/x squared within 1e-5. The plan's estimate was two capacitors of about 4.4 pF and 5,900 um².

The tables give every capacitor in units of its integrator's unit and in fF, and its cells: whole unit cells plus at most one fractional cell of 1 to 2 units with the unit's perimeter-to-area ratio, on the 5 nm grid. Every capacitor comes within 0.01 % of its ratio. The unit of the first and the second integrator is given with each section.

.. include:: generated/section_1.rst

.. include:: generated/section_2.rst

.. include:: generated/section_3.rst

.. include:: generated/section_4.rst

OTA positions
-------------

Every position's step is the largest change of its output in one period for a full-level input (0.25 Vrms) anywhere in 0.3 to 3.4 kHz. Its load C_Leff is the capacitance on its output plus its integrating capacitor times (1 - beta), where beta is the integrating capacitor over all the capacitance on its virtual ground. The last OTA carries the 5 pF of the OUT pin, and the hold drives the first section's input branches with beta = 1 (flip-around). The hand model that ranks the choices lets a position settle when slewing at N times the unit's tail current and linear settling with N times its gm bring the step to 0.1 % within 45 % of the period. The unit's tail current (2.07 uA) and gm (20.2 uS at fast_hot, from its unity-gain frequency into 10 pF) are both taken 18.3 % low, the bias tree's least current at the ff/wcs/85 °C crossing.

Each position also gets the load and beta of each phase from the branch table of the section (which capacitor connects to which node in each phase), and the charge that its output delivers in each phase for the full-level input: switched capacitors take the whole output voltage against the level they were reset to, and the held ones and the integrating capacitor the step. Both outputs of a section settle in phase 1 and hold through phase 2, where they only charge the capacitors that sample them (A on V1, and the next section's J). At s2.2 that gives 36.6 pF with beta 0.607 in phase 1, against the 56.5 pF of C_Leff that lumps the all-pass's J in, and 21.3 pF with beta 0.902 in phase 2. Its output delivers 30.9 pC in phase 1, where 31.1 pF of switched capacitors (its own C and F, the all-pass's G and I) take the whole output voltage and B the step, against 12.9 pC by its phase-1 load times the step. The position OTAs' phase-margin table uses the loads of each phase (OTA design note, section Stability at the positions' loads).

The cores come from the chain model (section Settling of the chain). The table gives the cores that settle the chain, the cores after noise has added its own, and the chain model's settling time to 0.1 % of the step and its phase-end error at the final counts, all at the ff/wcs/85 °C crossing with the bias 18.3 % low.

.. include:: generated/positions.rst

Each position is one position OTA of N cores (OTA note, section Position OTAs), which draws N core currents and the current of one bias leg, the unit current that the tree sources into its IBIAS included. With 5.011 uA a core and 1.534 uA a bias leg at fast_hot, the highest of the three corners (``design/ota_unit.toml``, from the ota benches of the signoff run of 24 December 2026 on the extracted cells of one and six cores), the 21 cores in 9 positions draw 21 · 5.011 + 9 · 1.534 = 119.0 uA, against the 140 uA of the plan's supply budget. The first plan placed 21 whole units with a bias leg each, 21 · 6.545 = 137.4 uA at the same corner, so one bias leg a position saves 12 legs and 18.4 uA (13 %). The allocation stops adding cores when the OTA share reaches its 50 uVrms budget, and the saving is left as supply margin. Against the allocation of the hand model alone (the same order with the band-pass E-damped), the chain model chooses F damping for the band-pass and moves a core from the band-pass's V1 (s4.1) to the low-pass's output (s2.2), which now has four, so the cell of four cores ``hoybq_ota_x4`` joins those of one, two, three and six.

Settling of the chain
---------------------

In phase 1 the positions do not settle alone. K and L are unswitched, and G, I and C take the moving output of the stage before into the next virtual ground, so the hold, the second integrators and section 4 settle as one chain, each waiting for the one before as far as its coupling asks. ``benches/chain.py`` runs that chain at transistor level: the hold and all eight positions with their position OTAs (schematic), the capacitors of ``design/capacitors.toml`` as ideal capacitors, MOS switches (NMOS alone where both nodes stay near VCM, transmission gates where a node swings, 0.1 um of NMOS width per pF with a 1 um floor), and both clock phases from a CLK of 45 % duty with 0.2 us gaps, so that phase 1 lasts 13.66 us. An ideal full-period hold of a full-level sine (0.354 V peak) drives the hold's OTA, and 5 pF hangs on OUT. The run starts from the periodic steady state of the same network with VCVS amplifiers and ideal switches, handed over as .ic after 300 periods, so every switched capacitor takes its whole output voltage against its reset level from the first period on, as in use. A step from rest would hide that charge.

Each position's error is its output at the end of phase 1 less its output at the end of a run in which that one phase 1 lasts ten times longer, over ten periods that cover half a cycle of the sine. The table gives the largest error over those periods, in % of the position's largest step. The frequency is the one of the largest step of any position in the band (1976 Hz, at s2.1). The runs use Gear integration at reltol 1e-5 and maxstep 50 ns. At the worst case they agree with reltol 1e-6 and maxstep 20 ns within 0.0004 % of every step, and stretching phase 1 twenty times instead of ten moves the settled values by 0.02 uV. Each run takes about 4 minutes on two cores (``benches/chain.py --corner slow_cold --bias B``, and ``--process ff --res wcs --temp 85 --vdd 3.0 --bias B``, runs of 24 December 2026). The first table is the allocation of the hand model alone, before the chain model set the cores (``tests/cases/chain_bench_capacitors.toml`` keeps it).

.. list-table:: Before: phase-end error of each position in % of its step, chain bench, 1976 Hz at 0.354 V peak, hand model's cores
   :header-rows: 1

   * - position
     - step (mV)
     - slow_cold
     - slow_cold, bias 0.817
     - ff/wcs/85 °C/3.0 V
     - ff/wcs/85 °C/3.0 V, bias 0.817
   * - hold
     - 135.9
     - 0.0006
     - 0.0038
     - 0.0051
     - 0.023
   * - s1.1
     - 79.0
     - 0.0010
     - 0.0062
     - 0.0086
     - 0.037
   * - s1.2
     - 221.3
     - 0.0016
     - 0.0095
     - 0.012
     - 0.057
   * - s2.1
     - 360.6
     - 0.0007
     - 0.0073
     - 0.0052
     - 0.035
   * - s2.2
     - 344.8
     - 0.0013
     - 0.012
     - 0.0073
     - 0.051
   * - s3.1
     - 349.0
     - 0.0010
     - 0.0095
     - 0.0061
     - 0.041
   * - s3.2
     - 343.9
     - 0.0044
     - 0.041
     - 0.026
     - 0.176
   * - s4.1
     - 316.3
     - 0.0025
     - 0.016
     - 0.011
     - 0.039
   * - s4.2
     - 305.7
     - 0.0051
     - 0.042
     - 0.028
     - 0.157

With the nominal bias every position settled to 0.03 % or better at both conditions. With the bias tree at its least current (0.817 of nominal, the ff/wcs/85 °C crossing of the bias cell) the all-pass's output s3.2 (six cores) and the band-pass's output s4.2 (one core) missed 0.1 % with 0.176 and 0.157 % at the crossing. These two end the phase-1 chain, where s3.2 waits for s2.2 through the all-pass's I (I/B = 1) and s4.2 for s3.2. The 18 % less current costs a factor of six in error, because the slewing part of the phase grows and leaves less time for the linear tail.

The VCVS start is a steady sine to 0.004 % of the step, but the transistor network's own steady state differs from it by up to 1.2 % of the step (at s1.1, whose step is only 79 mV), and that difference decays slowly. The normal and the stretched runs share the same history, so it moves the measured error by about 1 % of itself. The same bench measures phase 2 (section Phase 2 below).

On the cores that the chain model sets (``design/capacitors.toml`` as committed), with the switches' drain and source junctions and the capacitors' bottom plates in the deck, the same four runs read:

.. list-table:: After: phase-end error of each position in % of its step, chain bench, 1976 Hz at 0.354 V peak, chain model's cores, 45 % duty
   :header-rows: 1

   * - position
     - step (mV)
     - slow_cold
     - slow_cold, bias 0.817
     - ff/wcs/85 °C/3.0 V
     - ff/wcs/85 °C/3.0 V, bias 0.817
   * - hold
     - 135.9
     - 0.00068
     - 0.0040
     - 0.0054
     - 0.024
   * - s1.1
     - 79.0
     - 0.0011
     - 0.0066
     - 0.0091
     - 0.039
   * - s1.2
     - 221.3
     - 0.0017
     - 0.010
     - 0.013
     - 0.060
   * - s2.1
     - 360.5
     - 0.00023
     - 0.0015
     - 0.0020
     - 0.0099
   * - s2.2
     - 344.7
     - 0.00023
     - 0.0013
     - 0.0018
     - 0.0074
   * - s3.1
     - 349.0
     - 0.00015
     - 0.0018
     - 0.0013
     - 0.011
   * - s3.2
     - 343.9
     - 0.00052
     - 0.0059
     - 0.0039
     - 0.034
   * - s4.1
     - 321.2
     - 0.00044
     - 0.0055
     - 0.0036
     - 0.033
   * - s4.2
     - 305.7
     - 0.00032
     - 0.0039
     - 0.0027
     - 0.023

Every position now ends phase 1 within 0.060 % of its step at the crossing with the least bias (s1.2), and within 0.013 % with nominal bias, with the same 21 cores. The fourth core at s2.2 lets s3.2 stop waiting for it, and s3.2 and s4.2 fall from 0.176 and 0.157 % to 0.034 and 0.023 %. The step is the one at slow_cold, and the other conditions move it by at most 0.1 mV. The switch junctions and the bottom plates raise the figures by about 5 % against the same runs without them (1 to 10 % against the two digits given before, 0.058 % at s1.2). Each run of the table is ``benches/chain.py --corner slow_cold --bias B --duty 0.45`` or ``--process ff --res wcs --temp 85 --vdd 3.0 --bias B --duty 0.45`` with B of 1 and 0.817, on ``design/capacitors.toml``, runs of 24 December 2026. The crossing with the least bias ran on the benches of commit de118ee and the other three on commit d20bdc4, whose decks are the same. ``tests/cases/chain_bench_phase2_*_duty045.txt`` holds their printed output.

The chain model
~~~~~~~~~~~~~~~

The allocation sets the cores with a model of the same network (``hoybq/flow/chain_model.py``). Every capacitor of the branch table keeps its voltage from one part of the period to the next (gap, phase 1, gap, phase 2), and at each switching instant the node voltages follow from the charges that the connected capacitors bring. A switched capacitor therefore takes its whole output voltage against its reset level, and the positions are coupled exactly as the branch table couples them. Each OTA is a transconductance N · gm that saturates at N times the tail current (I · tanh(gm · v / I), the law of a pair in weak inversion), with a capacitance of the cell's own on its output and on its inverting input (below). The switches are ideal, and the hold's OTA starts to follow the new input in the gap before phase 1, as in the bench. The start of each period is the periodic steady state of the same network with ideal OTAs, solved exactly for the sine, so no warm-up is needed. RK4 then runs the gap and phase 1 for half a cycle of periods at once, at the loudest frequency, with the unit's gm and tail current 18.3 % low. One evaluation takes about 30 ms.

The cell's own capacitance on OUT is an effective figure, not the capacitance that an AC probe reads there. ``benches/ota_capacitance.py`` reads both on the extracted cell at the allocation's crossing (ff, wcs, 85 °C, 3.0 V, bias 0.817): the unity-gain frequency into 10 pF of every position cell, and the capacitance at INN and at OUT with the other node held at AC ground. OUT reads 0.027 pF for one core and 0.10 pF for six (0.0099 pF for one core on the schematic at tt). But a cell of N cores reaches less than N times the unit's unity-gain frequency (1.40 MHz for six cores against 6 · 267 kHz = 1.60 MHz), because the folding and mirror nodes of the larger cell add poles near the loop's crossover. The model has no such poles, so it takes the slower crossover as extra capacitance on OUT: with the unit's gm set by its own frequency, the cell of N cores gets C a core such that N gm / (2π (10 pF + N C)) gives the cell's frequency. That is 0 for one core, 0.086 pF for two, 0.14 pF for three, 0.18 pF for four and 0.24 pF for six, against the single 0.27 pF a core that the model took from the six-core cell before. A count without a cell of its own takes the next larger cell's figure. The inverting input carries 0.073 pF a core, the largest that the probe read over the cells. ``design/ota_unit.toml`` holds the frequencies and the input capacitance with their runs (repeated on the extracted cells of signoff's run on commit 0071ab5 for one, two and six cores, to the digits given), and the allocation refuses a frequency above N times the unit's or outside its plausible range. ``test_every_ota_carries_its_cells_own_capacitance_on_its_output_and_inverting_input`` checks that each OTA of the network carries its cell's figure on both nodes, and it fails on the probe that drops the output term, which the settling-time comparison below does not catch (the times move by 1 to 2 %). ``test_own_capacitance_of_each_cell_by_hand`` checks the conversion on round figures.

With the per-cell figures the eight best choices need the same cores as before, once the allocation takes away again every core whose loss still leaves the chain settled. The greedy adding step alone spent two more cores (23 in all) and changed the low-pass to E damping, because where two positions share the worst error a core at either one alone lowers it little.

With ideal OTAs the model's network gives the response of the sections' charge equations to 1e-9 at 420, 1976 and 3950 Hz (``test_ideal_network_gives_the_response_of_the_charge_equations``). A follower into one capacitor settles with C/gm and slews at I/C (``test_linear_settling_of_a_follower_is_its_load_over_gm``, ``test_slewing_follower_moves_at_its_current_over_its_load``), and a capacitor reset in phase 2 pulls its node to the charge-sharing level at the start of phase 1 (``test_a_reset_capacitor_takes_the_whole_voltage_at_the_phase_start``). Against the chain bench, the model reads each position's time to 0.1 % of its step as follows, on the hand model's allocation at the ff/wcs/85 °C crossing. The chain bench's time is the last instant that the stretched phase 1 lies outside 0.1 % of its settled value (``settle_us`` of ``benches/chain.py``).

.. list-table:: Time to 0.1 % of the step (us), chain model against the chain bench, ff/wcs/85 °C/3.0 V
   :header-rows: 1

   * - position
     - bench, bias 0.817
     - model, bias 0.817
     - bench, bias 0.6
     - model, bias 0.6
   * - hold
     - 11.06
     - 11.45 (+3.5 %)
     - 14.60
     - 15.63 (+7.1 %)
   * - s1.1
     - 11.91
     - 12.36 (+3.8 %)
     - 15.70
     - 16.88 (+7.5 %)
   * - s1.2
     - 12.66
     - 13.16 (+3.9 %)
     - 16.69
     - 17.96 (+7.6 %)
   * - s2.1
     - 12.21
     - 12.39 (+1.5 %)
     - 16.14
     - 16.88 (+4.6 %)
   * - s2.2
     - 12.71
     - 12.90 (+1.5 %)
     - 16.82
     - 17.52 (+4.2 %)
   * - s3.1
     - 12.40
     - 12.57 (+1.4 %)
     - 16.37
     - 17.12 (+4.6 %)
   * - s3.2
     - 14.42
     - 14.64 (+1.5 %)
     - 18.99
     - 19.93 (+4.9 %)
   * - s4.1
     - 11.16
     - 11.51 (+3.1 %)
     - 14.73
     - 15.67 (+6.4 %)
   * - s4.2
     - 14.34
     - 14.58 (+1.7 %)
     - 18.95
     - 19.85 (+4.7 %)

At the design point (bias 0.817) the model is 1.4 to 3.9 % slow, and ``test_settling_times_agree_with_the_chain_bench_within_10_percent`` holds every position to 10 % against the committed bench output (``tests/cases/chain_bench_crossing_bias0817.txt``). The model errs on the slow side, and more so the more the positions slew. At bias 0.6 it is 4.2 to 7.6 % slow. In phase-end error it reads 1.1 to 1.3 times the bench at bias 0.817, so a position that the model settles to 0.1 % ends near 0.08 % in the bench. With the former 0.27 pF a core on every cell it was 2 to 6 % slow at bias 0.817, 5 to 10 % at bias 0.6 and 7 to 12 % at bias 0.5, and read 1.2 to 1.5 times the bench's error. The model columns are ``Chain.settle`` on the same capacitors at the bench's frequency and periods, as that test runs it. We have not separated where the extra time comes from. The growth with slewing points at the tanh law, which gives up its current sooner than a pair in moderate inversion.

Phase 2
~~~~~~~

In phase 2 the integrators hold. A and J, which end phase 1 with no voltage across them, connect to V1 and to the section's input, so V1 and the output that drives each section jump at the rise of phase 2, and their OTAs bring them back before A and J are sampled at the end of the phase. Phase 2 lasts 16.79 us at 45 % duty and 13.66 us at 55 %, where phase 1 becomes the long phase. The chain bench measures phase 2 as it measures phase 1. The error is the output at the end of phase 2 in the normal run less the output at the end of a run in which that one phase 2 lasts ten times longer, and it is given against the position's phase-1 step, because the outputs do not step in phase 2. The time to 0.1 % of the step is counted from the rise of phase 2. The bench also reads each output's lowest and highest value over each phase, the gaps on both sides included, and lists every one past the swing over which the unit OTA keeps 60 dB of open-loop gain at the bench's corner and bias.

.. list-table:: Phase-2 end error (uV), 45 % / 55 % duty, chain bench, 1976 Hz at 0.354 V peak
   :header-rows: 1

   * - position
     - step (mV)
     - slow_cold
     - slow_cold, bias 0.817
     - ff/wcs/85 °C/3.0 V
     - ff/wcs/85 °C/3.0 V, bias 0.817
   * - hold
     - 135.9
     - 0.00048 / 0.015
     - 0.0092 / 0.17
     - 0.0098 / 0.16
     - 0.12 / 1.2
   * - s1.1
     - 79.0
     - -0.0065 / -0.0053
     - -0.0066 / -0.0053
     - -0.16 / -0.13
     - -0.16 / -0.13
   * - s1.2
     - 221.3
     - -0.0094 / -0.052
     - -0.035 / -0.51
     - -0.21 / -0.64
     - -0.53 / -3.8
   * - s2.1
     - 360.5
     - -0.004 / -0.0033
     - -0.004 / -0.0033
     - -0.093 / -0.076
     - -0.093 / -0.076
   * - s2.2
     - 344.7
     - -0.0048 / 0.0042
     - -0.0051 / 0.083
     - -0.11 / -0.09
     - -0.11 / 0.55
   * - s3.1
     - 349.0
     - -0.0028 / -0.0023
     - -0.0029 / -0.0023
     - -0.064 / -0.052
     - -0.064 / -0.052
   * - s3.2
     - 343.9
     - -0.013 / -0.01
     - -0.013 / -0.01
     - -0.29 / -0.24
     - -0.29 / -0.24
   * - s4.1
     - 321.2
     - 0.0028 / 0.0022
     - 0.0028 / 0.0024
     - 0.056 / 0.046
     - 0.056 / 0.046
   * - s4.2
     - 305.7
     - -0.0092 / -0.0076
     - -0.0095 / -0.0076
     - -0.22 / -0.18
     - -0.22 / -0.18

Every phase-2 end lies within 3.8 uV of its settled value, at s1.2 at the crossing with the least bias and 55 % duty (0.0017 % of its 221 mV step), nearly 60 times inside the 0.1 % band. At 45 % duty no end is more than 0.6 uV away. At the crossing the errors of s1.1, s2.1, s3.1, s3.2, s4.1 and s4.2 are the same at both biases, so they are not settling. They are about 24 times those at slow_cold and may be leakage of the held nodes over the ten times longer phase 2 at 85 °C, which we have not traced. The hold, s1.2 and s2.2 are the positions that still settle at the end of phase 2 at 55 % duty, and only at the crossing with the least bias by more than 1 uV.

.. list-table:: Time to 0.1 % of the step from the rise of phase 2 (us), and in parentheses the time left of phase 2 at 55 % duty (13.66 us), chain bench, 1976 Hz
   :header-rows: 1

   * - position
     - step (mV)
     - slow_cold
     - slow_cold, bias 0.817
     - ff/wcs/85 °C/3.0 V
     - ff/wcs/85 °C/3.0 V, bias 0.817
   * - hold
     - 135.9
     - 5.35 (8.31)
     - 6.42 (7.25)
     - 6.12 (7.54)
     - 7.37 (6.29)
   * - s1.1
     - 79.0
     - 0.56 (13.10)
     - 0.65 (13.01)
     - 0.65 (13.01)
     - 0.76 (12.90)
   * - s1.2
     - 221.3
     - 5.92 (7.74)
     - 7.08 (6.58)
     - 6.82 (6.84)
     - 8.20 (5.46)
   * - s2.1
     - 360.5
     - 1.96 (11.70)
     - 2.33 (11.33)
     - 2.07 (11.59)
     - 2.48 (11.18)
   * - s2.2
     - 344.7
     - 4.04 (9.62)
     - 4.83 (8.83)
     - 4.51 (9.15)
     - 5.41 (8.25)
   * - s3.1
     - 349.0
     - 3.37 (10.29)
     - 4.00 (9.66)
     - 3.60 (10.06)
     - 4.29 (9.37)
   * - s3.2
     - 343.9
     - 2.28 (11.38)
     - 2.74 (10.92)
     - 2.59 (11.07)
     - 3.12 (10.54)
   * - s4.1
     - 321.2
     - 3.55 (10.11)
     - 4.23 (9.43)
     - 4.13 (9.53)
     - 4.95 (8.71)
   * - s4.2
     - 305.7
     - 0.01 (13.65)
     - 0.09 (13.57)
     - 0.14 (13.52)
     - 0.25 (13.41)

At 45 % duty every time equals the time at 55 % duty within 1 ns, because phase 1 ends settled at both. s1.2 is the slowest position in phase 2 as in phase 1, and at the crossing with the least bias it reaches 0.1 % 8.20 us after the rise of phase 2, which leaves 5.46 us of phase 2 at 55 % duty. The hold follows at 7.37 us. The phase-2 figures come from ``benches/chain.py --corner slow_cold --bias B --duty D`` and ``--process ff --res wcs --temp 85 --vdd 3.0 --bias B --duty D``, with B of 1 and 0.817 and D of 0.45 and 0.55, on ``design/capacitors.toml``, runs of 24 December 2026 (``tests/cases/chain_bench_phase2_*.txt``). The crossing with the least bias ran on the benches of commit de118ee and the other six on commit d20bdc4, whose decks are the same. Each run on commit d20bdc4 took 1470 to 1620 s of CPU, about 10 minutes with three ngspice runs at once.

The chain model covers phase 2. ``Chain.settle_second`` runs the gap and phase 2 from where phase 1 ended, with phase 2's own connections, and reads each position's end error, its time to 0.1 % and its range. Against the chain bench at the crossing, on the same capacitors, at the bench's frequency and periods:

.. list-table:: Time to 0.1 % of the step from the rise of phase 2 (us), chain model against the chain bench, ff/wcs/85 °C/3.0 V, 45 % duty
   :header-rows: 1

   * - position
     - bench, bias 0.817
     - model, bias 0.817
     - bench, bias 1
     - model, bias 1
   * - hold
     - 7.37
     - 7.58 (+2.9 %)
     - 6.12
     - 6.19 (+1.1 %)
   * - s1.1
     - 0.76
     - 0.80
     - 0.65
     - 0.66
   * - s1.2
     - 8.20
     - 8.47 (+3.3 %)
     - 6.82
     - 6.91 (+1.3 %)
   * - s2.1
     - 2.48
     - 2.53 (+1.9 %)
     - 2.07
     - 2.06 (-0.2 %)
   * - s2.2
     - 5.41
     - 5.47 (+1.2 %)
     - 4.51
     - 4.46 (-1.0 %)
   * - s3.1
     - 4.29
     - 4.17 (-2.6 %)
     - 3.60
     - 3.41 (-5.3 %)
   * - s3.2
     - 3.12
     - 3.25 (+4.4 %)
     - 2.59
     - 2.66 (+2.7 %)
   * - s4.1
     - 4.95
     - 5.19 (+4.9 %)
     - 4.13
     - 4.24 (+2.7 %)
   * - s4.2
     - 0.25
     - 0.00
     - 0.14
     - 0.00

The model is within -2.6 to +4.9 % of the bench at the least bias and within -5.3 to +2.7 % at nominal bias, wherever the bench takes 2 us or more. Below that the bench's time is the switches' own edge and kick, which the model leaves out, and the two agree within 0.3 us at 1976 Hz (s4.2 at 900 Hz takes 0.43 us in the bench against none in the model). The model puts the largest phase-2 end error at s1.2 as the bench does, at 1.1 times the bench's at 45 % duty and 1.4 times at 55 %. ``test_phase_2_settling_times_agree_with_the_chain_bench`` holds every position to 10 % (0.3 us below 2 us) against the four committed runs at the crossing, and it fails when phase 2 runs with the connections of phase 1. The model's output ranges in phase 2 agree with the bench's within 0.05 V in every run at the crossing, except at s3.2, which the bench reads 0.04 to 0.11 V further out on both sides, and at s1.2 at 900 Hz, where the model goes up to 0.053 V further than the OTA near the rails.

The outputs leave the swing at the rise of each phase, as the capacitors that connect then jump them, and their OTAs bring them back well before the phase ends. At 1976 Hz s3.2 falls 174 to 224 mV below the swing's low edge 26 to 29 ns after the rise of phase 2, and 34 to 80 mV below it 2.1 to 2.6 us into phase 1. At the crossing s4.1 also rises 7 to 23 mV above the high edge just after the rise of phase 1. The loudest frequency is the one of the largest steps, but not the one where the outputs reach furthest. ``benches/chain_ranges.py`` scans the band with the chain model (300 to 3400 Hz by 50 Hz, a whole cycle of periods each, bias 0.817) for each position's lowest and highest output in phase 2. s1.2 reaches 0.06 and 2.94 V at 900 Hz and s3.2 0.15 and 2.84 V at 1850 Hz, while every other position stays within 0.55 to 2.45 V (``tests/cases/chain_ranges_bias0817_duty045.txt``, on commit 6f306e7; 55 % duty gives the same within 1 mV). The chain bench ran at those two frequencies at the crossing with the least bias and both duties (``--frequency 900`` and ``--frequency 1850``, on commit d20bdc4). At 900 Hz it measures 19 periods, half a cycle, and at 1850 Hz 10 periods, so it sees s1.2 on both sides but s3.2 only on its low side, where it falls to 0.085 V. At 1850 Hz s4.1 also rises 164 mV above the high edge just after the rise of phase 1. Every excursion that the runs found:

.. list-table:: Excursions past the OTA's swing, chain bench, 0.354 V peak
   :header-rows: 1

   * - condition
     - Hz
     - position
     - phase
     - side
     - level (V)
     - swing edge (V)
     - past (mV)
     - extreme from the rise
     - phase-end error, 45 % / 55 % (uV)
     - largest in % of the step
   * - slow_cold
     - 1976
     - s3.2
     - 1
     - low
     - 0.3126
     - 0.3652
     - 53
     - 2.1 us
     - 1.78 / -0.137
     - 0.00052
   * - slow_cold
     - 1976
     - s3.2
     - 2
     - low
     - 0.1906
     - 0.3652
     - 175
     - 28 ns
     - -0.0125 / -0.0102
     - 3.6e-06
   * - slow_cold, bias 0.817
     - 1976
     - s3.2
     - 1
     - low
     - 0.3089
     - 0.3429
     - 34
     - 2.5 us
     - -20.2 / 1.18
     - 0.0059
   * - slow_cold, bias 0.817
     - 1976
     - s3.2
     - 2
     - low
     - 0.1691
     - 0.3429
     - 174
     - 29 ns
     - -0.0125 / -0.0103
     - 3.6e-06
   * - ff/wcs/85 °C/3.0 V
     - 1976
     - s3.2
     - 1
     - low
     - 0.3279
     - 0.4075
     - 80
     - 2.2 us
     - -13.3 / -1.86
     - 0.0039
   * - ff/wcs/85 °C/3.0 V
     - 1976
     - s3.2
     - 2
     - low
     - 0.1838
     - 0.4075
     - 224
     - 26 ns
     - -0.289 / -0.235
     - 8.4e-05
   * - ff/wcs/85 °C/3.0 V
     - 1976
     - s4.1
     - 1
     - high
     - 2.659
     - 2.636
     - 23
     - 20 ns
     - 11.6 / -1.29
     - 0.0036
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 1976
     - s3.2
     - 1
     - low
     - 0.3242
     - 0.384
     - 60
     - not printed
     - -118 / 9.15
     - 0.034
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 1976
     - s3.2
     - 2
     - low
     - 0.1641
     - 0.384
     - 220
     - not printed
     - -0.289 / -0.235
     - 8.4e-05
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 1976
     - s4.1
     - 1
     - high
     - 2.665
     - 2.658
     - 7
     - not printed
     - 105 / -7.44
     - 0.033
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 900
     - s1.2
     - 2
     - low
     - 0.1836
     - 0.384
     - 200
     - 20 ns
     - -0.341 / -1.84
     - 0.0011
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 900
     - s1.2
     - 2
     - high
     - 2.887
     - 2.658
     - 229
     - 18 ns
     - -0.341 / -1.84
     - 0.0011
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 1850
     - s3.2
     - 1
     - low
     - 0.3152
     - 0.384
     - 69
     - 2.5 us
     - -185 / -17.1
     - 0.054
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 1850
     - s3.2
     - 2
     - low
     - 0.08529
     - 0.384
     - 299
     - 26 ns
     - -0.289 / -0.235
     - 8.4e-05
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - 1850
     - s4.1
     - 1
     - high
     - 2.822
     - 2.658
     - 164
     - 19 ns
     - 160 / 14.3
     - 0.047

"Extreme from the rise" is the instant of the lowest or highest value from the rise of its phase. The two runs at the crossing with the least bias at 1976 Hz were made before the bench printed it. The phase-end error is that of the position in the phase of the excursion, in both duties.

Neither phase 2 nor the excursions cost accuracy. The largest phase-2 end error of all the runs is 4.6 uV (s1.2 at 1850 Hz and 55 % duty, 0.0022 % of its step), and the position of every excursion ends that phase within 0.054 % of its step (s3.2 in phase 1 at the crossing with the least bias, 1850 Hz, 45 % duty), inside the 0.1 % band. Note that the phase-end error compares two runs with the same excursion, so it does not show an error that the excursion would leave in both, such as charge lost into a junction. The tones bench's gain error is the measure of that, and it has not been run at 900 or 1850 Hz.

The runs at 900 Hz show a miss in phase 1 instead. At 45 % duty with the least bias s3.2 ends phase 1 at 0.115 % of its step and s1.2 at 0.104 %, past the 0.1 % to which the allocation settles every position. The allocation holds that band at the loudest frequency alone, where the steps are largest, but in parts of the step the error is larger where the steps are smaller (117 and 167 mV for s3.2 and s1.2 at 900 Hz, against 344 and 221 mV at 1976 Hz). The chain model reads 0.138 and 0.135 % at 900 Hz and 0.144 % at s3.2 at 800 Hz, against 0.077 % at 1976 Hz. At 55 % duty the same positions end at 0.016 and 0.018 %. The tones bench read a settling share of -0.0005 dB at 830 Hz on these cores, on the deck without switch junctions and bottom plates (section The accuracy that the error budget needs), so the miss may cost no gain, but it is outside the band. ``miss:chain_settling_band`` in the pending list gives its figures, and ``test_every_position_ends_phase_1_within_the_band`` is its failing case at 800 and 900 Hz.

The accuracy that the error budget needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Settling error acts like a small error in the capacitor ratios, so what matters is the gain error it leaves in the cascade against the settling share of the error budget, 0.03 dB. ``benches/tones.py`` measures it. It runs the deck of the chain bench (the hold and the four sections with their position OTAs, ideal capacitors, the MOS switches, an ideal full-period hold of IN in front and 5 pF on OUT) with one full-level tone a run (0.354 V peak), from the VCVS network's periodic steady state. It samples OUT at the end of each phase 1 and fits the tone's complex gain by least squares, together with a constant, the 2nd to 5th harmonics (as sampled) and the designed poles of every section as damped sinusoids, so the fit can begin 12 periods after the start. The record is the shortest multiple of 16 periods (64 at least) whose fit matrix has a condition number of 100 or less, 112 periods at 420 Hz, 80 at 830 Hz and 64 elsewhere, and a fit above 1000 is refused. The error is the fitted gain against K(z) of the same capacitors, whose phase on a small low-pass at a quarter of the clock is checked by hand (``test_reference_phase_of_a_small_low_pass_by_hand``). A run costs 4.2 to 7.0 s of CPU a period on the schematic (Convergence and cost of the decks). Gear integration at reltol 1e-5 and maxstep 50 ns, as in the chain bench.

The same deck with VCVS amplifiers and ideal switches is the second simulation of the fit. At a gain of 1e6 it reads K(z) within 0.00042 dB and 0.001° at all five tones, from its steady state and from rest alike (fit from period 12). At the chain bench's gain of 1e5 it reads up to 0.0039 dB low at 2000 Hz, which scales as 1/A and is the finite gain's own error. With the gain set to the OTA's 89.5 dB it reads +0.0013, -0.0024, -0.0036, -0.0129 and -0.0051 dB at 420, 830, 1300, 2000 and 3950 Hz, the finite-gain part of the transistor deck's error.

.. list-table:: Gain error of the cascade against K(z) in dB, hand model's cores, 45 % duty (runs of 24 December 2026)
   :header-rows: 1

   * - condition
     - 420 Hz
     - 830 Hz
     - 1300 Hz
     - 2000 Hz
     - 3950 Hz
   * - tt
     - -0.0887
     - -0.0062
     - 0.0059
     - 0.0088
     - 0.0121
   * - slow_cold
     - -0.0731
     - -0.0060
     - 0.0028
     - 0.0005
     - 0.0099
   * - ff/wcs/85 °C/3.0 V
     - -0.0884
     - -0.0072
     - 0.0048
     - 0.0071
     - 0.0210
   * - ff/wcs/85 °C/3.0 V, bias 0.817
     - -0.0908
     - -0.0078
     - 0.0076
     - 0.0217
     - 0.0589
   * - same, 55 % duty
     - -0.0875
     - -0.0073
     - 0.0043
     - 0.0053
     - 0.0176

Each cell is ``benches/tones.py CONDITION --duty 0.45 --frequency F``, with ``--corner tt`` or ``--corner slow_cold``, or ``--process ff --res wcs --temp 85 --vdd 3.0 --bias B``. At 55 % duty the three conditions at nominal bias were run at 2000 Hz only (0.0081, 0.0001 and 0.0045 dB).

The -0.09 dB at 420 Hz is the same at every bias, so it is not settling. The same deck with ideal switches in place of the MOS switches (OTAs kept) reads +0.0012 dB at tt, the finite-gain figure, so it comes from the MOS switches' charge injection and clock feedthrough. Every switch of this deck opens at the same instant, without the early phases that the clock generator will give. 420 Hz is a stopband point whose bound is a maximum (-29.5 dB), so the error falls on the safe side there, and the response is steep: 0.1 % on the high-pass's A, D or K moves it by about 0.044 dB. That error belongs to the charge-injection share and is the switch cell's to meet.

The settling share is the error at the bias tree's least current less the error of the same tone at nominal bias. On the hand model's cores at the crossing it is -0.0006, +0.0028 and +0.0146 dB at 830, 1300 and 2000 Hz, inside 0.03 dB, and +0.038 dB at the 3950 Hz stopband point, outside it. That run's chain bench leaves at most 0.176 % of the step at the end of phase 1 (s3.2, 0.21 % by the chain model). Lowering the bias to find where the share reaches 0.03 dB gives:

.. list-table:: Settling share (dB) at the ff/wcs/85 °C/3.0 V crossing, 45 % duty, against the chain bench's worst phase-end error
   :header-rows: 1

   * - bias
     - worst phase-end error, bench (model)
     - 830 Hz
     - 2000 Hz
     - 3950 Hz
   * - 0.9
     - not run
     - not run
     - not run
     - 0.0143
   * - 0.817
     - 0.176 % (0.21 %)
     - -0.0006
     - 0.0146
     - 0.0379
   * - 0.6
     - 1.97 % (2.68 %)
     - -0.0023
     - 0.1876
     - 0.2480
   * - 0.5
     - 6.16 % (8.42 %)
     - 0.0019
     - 0.5624
     - 0.5259

The share grows about in proportion to the worst phase-end error. By interpolation it reaches 0.03 dB near 0.33 % (bench) at 2000 Hz, and in proportion near 0.14 % at 3950 Hz. So the allocation settles every position to 0.1 % of its step by the chain model, which reads 1.2 to 1.5 times the bench's error, so about 0.07 % in the bench, half of what 3950 Hz allows. The estimate of 0.05 to 0.08 % from a gain-error model assumed all eight positions at the same error. In the chain most positions sit well below the worst one, so the measured threshold is looser. At 0.4 the OTAs slew through most of the phase and the fit's residual rises to 420 uV, so that run (1.45 dB at 2000 Hz) is not in the table.

On the chain model's cores the settling share shrinks in the passband and stays inside 0.03 dB at 3950 Hz:

.. list-table:: Gain error of the cascade against K(z) in dB, chain model's cores, ff/wcs/85 °C/3.0 V, 45 % duty where the row names no other
   :header-rows: 1

   * - bias, deck
     - 420 Hz
     - 830 Hz
     - 1300 Hz
     - 2000 Hz
     - 3950 Hz
   * - 1, 1 fF shunt
     - -0.0834
     - -0.0062
     - 0.0062
     - 0.0119
     - 0.0186
   * - 0.817, 1 fF shunt
     - -0.0846
     - -0.0067
     - 0.0068
     - 0.0124
     - 0.0447
   * - settling share
     - -0.0012
     - -0.0005
     - 0.0006
     - 0.0006
     - 0.0261
   * - 1, bottom plates
     - -0.0777
     - -0.0067
     - 0.0046
     - 0.0072
     - 0.0188
   * - 0.817, bottom plates
     - -0.0788
     - -0.0072
     - 0.0052
     - 0.0077
     - 0.0458
   * - 0.817, bottom plates, 55 % duty
     - -0.0776
     - -0.0069
     - 0.0043
     - 0.0065
     - 0.0165
   * - settling share
     - -0.0011
     - -0.0005
     - 0.0006
     - 0.0005
     - 0.0270

The first three rows are the decks without bottom plates, with 1 fF from every node to ground (``benches/tones.py --process ff --res wcs --temp 85 --vdd 3.0 --bias B --duty 0.45 --frequency 420 830 1300 2000 3950 --cshunt 1e-15``, runs of 24 December 2026). The last three are the decks with bottom plates and no shunt, one tone a run (``benches/tones.py --process ff --res wcs --temp 85 --vdd 3.0 --bias B --duty 0.45 --frequency F --dir build/runs/NAME`` on commit f9fce6c and e499563, whose decks differ from those of 60cad0c in one comment line). At 830 to 2000 Hz settling adds at most 0.0006 dB in both, against its 0.03 dB share. The 3950 Hz stopband point keeps the largest share, 0.026 to 0.027 dB, because its output is 29.5 dB down and a small absolute error there is a large relative one. The whole error at 830 to 2000 Hz stays within 0.013 dB of K(z) here, finite gain and the switches included. The two decks read up to 0.006 dB apart (at 420 Hz), about what the bottom plates alone move at tt (Convergence and cost of the decks). The row at 55 % duty is one run of all five tones on the same decks (``benches/tones.py --process ff --res wcs --temp 85 --vdd 3.0 --bias 0.817 --duty 0.55 --frequency 420 830 1300 2000 3950 --workers 4 --dir build/runs/cross_b0817_d55`` on commit 645bfb5, run of 25 December 2026, 3.9 to 5.2 s of CPU a period and 302 to 482 s a tone). It reads within 0.0013 dB of the 45 % row at 420 to 2000 Hz, and 0.029 dB less at 3950 Hz, about the settling share of the 45 % row there (0.0270 dB), as the longer phase 1 leaves the positions settled. The other corners were run at 55 % duty only at nominal bias.

A review found with its own all-pass deck a larger error at 0.354 V peak than at 1 V (0.016 to 0.023 dB against 0.007 dB at 2 kHz). We expected an error of fixed size from the simulator's time-step control at its default reltol of 1e-3, and the runs do not bear that out. The VCVS deck reads -0.00387 dB at both levels and both tolerances to five digits, and the all-pass section alone (position OTAs, at tt) reads -0.0020 dB at reltol 1e-5 and -0.0008 dB at 1e-3 at 0.354 V, a shift of 0.001 dB. At 1 V the cascade clips (its nodes reach 2.6 times the input level), and the all-pass alone reads +0.39 dB with a fit residual of 1 mV, because the hold's OTA then slews into the all-pass's large input capacitors. The cause of the review's difference is not found, and a clean 1 V comparison on the transistor all-pass is not made.

Convergence and cost of the decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A capacitor switched on both sides (A, C, F, G, I and J of the branch table) leaves both of its plates floating in every gap, and all that holds them there is the capacitance that they carry to ground. In the chain and tones decks that is the switches' junctions and the capacitor's bottom plate. Every switch carries the drain and source areas that the kit's PCell draws (``netlist.diffusion``, against drawn devices in ``test_drain_and_source_are_the_pcells_own``). The kit's model cards compute exactly these figures for a one-finger device given none (``test_the_models_own_default_for_a_zero_area_is_the_same_strip``), so the earlier decks had the same junctions, and giving the areas changes no run. What the earlier decks lacked was the bottom plate. The Metal5 plate of a MIM capacitor sees the substrate with 7.136 aF/um² (the kit's extraction rule) against the capacitor's 1.5 fF/um², 0.48 % of its value, and the decks place it on the side of each capacitor that never meets a virtual ground (``test_every_capacitor_has_its_bottom_plate_on_the_side_away_from_the_virtual_ground``). That is 7.1 fF on s1_al, the left plate of the high-pass's A. Fringe and wiring will add to it in the layout.

With the bottom plates every tones run below completes without a shunt, and so do the ten at the ff/wcs/85 °C/3.0 V crossing in the previous table. Among them are tt at 830 Hz and slow_cold at 830 to 2000 Hz, where the deck used to stop with "Timestep too small" at s1_al as phase 1 rises. To check that the bottom plates are what got them through, we ran three tones at 45 % duty with the ``Cb`` lines left out of ``chain.network`` and nothing else changed (commit 6d84129). tt at 830 Hz stops again, with "Timestep too small" at s1_al 0.19 us into period 86, as phase 1 rises. tt at 2000 Hz and slow_cold at 1300 Hz complete, and read 0.0167 and 0.0040 dB against 0.0114 and 0.0026 dB with the bottom plates, so the bottom plates also move the gain error by up to 0.005 dB.

.. list-table:: Tones bench on the committed cores without a shunt (runs of 24 December 2026)
   :header-rows: 1

   * - condition
     - duty
     - tone (Hz)
     - gain error (dB)
     - CPU a period (s)
     - points a period
     - within the edges
     - within 1 us past them
     - completes
   * - tt
     - 45 %
     - 420
     - -0.07882
     - 4.16
     - 1027
     - 158
     - 432
     - yes
   * - tt
     - 45 %
     - 830
     - -0.00553
     - 5.60
     - 1220
     - 255
     - 621
     - yes
   * - tt
     - 45 %
     - 1300
     - 0.00625
     - 5.35
     - 1210
     - 249
     - 608
     - yes
   * - tt
     - 45 %
     - 2000
     - 0.01135
     - 5.45
     - 1235
     - 260
     - 623
     - yes
   * - tt
     - 45 %
     - 3950
     - 0.01407
     - 4.58
     - 1082
     - 172
     - 470
     - yes
   * - tt
     - 55 %
     - 420
     - -0.07876
     - 4.65
     - 1026
     - 158
     - 431
     - yes
   * - tt
     - 55 %
     - 830
     - -0.00552
     - 5.80
     - 1220
     - 255
     - 621
     - yes
   * - tt
     - 55 %
     - 1300
     - 0.00622
     - 6.20
     - 1210
     - 249
     - 608
     - yes
   * - tt
     - 55 %
     - 2000
     - 0.01144
     - 6.27
     - 1235
     - 260
     - 624
     - yes
   * - tt
     - 55 %
     - 3950
     - 0.01219
     - 5.05
     - 1082
     - 172
     - 471
     - yes
   * - slow_cold
     - 45 %
     - 420
     - -0.06389
     - 4.76
     - 1015
     - 145
     - 419
     - yes
   * - slow_cold
     - 45 %
     - 830
     - -0.00568
     - 6.55
     - 1215
     - 246
     - 615
     - yes
   * - slow_cold
     - 45 %
     - 1300
     - 0.00255
     - 6.54
     - 1204
     - 240
     - 602
     - yes
   * - slow_cold
     - 45 %
     - 2000
     - 0.00206
     - 6.98
     - 1229
     - 251
     - 616
     - yes
   * - slow_cold
     - 45 %
     - 3950
     - 0.01209
     - 5.77
     - 1070
     - 160
     - 458
     - yes
   * - slow_cold
     - 55 %
     - 420
     - -0.06375
     - 4.98
     - 1016
     - 146
     - 420
     - yes
   * - slow_cold
     - 55 %
     - 830
     - -0.00567
     - 6.70
     - 1215
     - 246
     - 615
     - yes
   * - slow_cold
     - 55 %
     - 1300
     - 0.00253
     - 6.22
     - 1204
     - 240
     - 602
     - yes
   * - slow_cold
     - 55 %
     - 2000
     - 0.00209
     - 6.28
     - 1228
     - 250
     - 616
     - yes
   * - slow_cold
     - 55 %
     - 3950
     - 0.01093
     - 5.62
     - 1070
     - 160
     - 458
     - yes
   * - fast_hot
     - 45 %
     - 420
     - -0.08354
     - 4.93
     - 1032
     - 166
     - 437
     - yes
   * - fast_hot
     - 45 %
     - 830
     - -0.00615
     - 6.81
     - 1214
     - 255
     - 616
     - yes
   * - fast_hot
     - 45 %
     - 1300
     - 0.00711
     - 6.58
     - 1205
     - 249
     - 605
     - yes
   * - fast_hot
     - 45 %
     - 2000
     - 0.01512
     - 6.07
     - 1226
     - 261
     - 619
     - yes
   * - fast_hot
     - 45 %
     - 3950
     - 0.01845
     - 4.99
     - 1085
     - 178
     - 474
     - yes
   * - fast_hot
     - 55 %
     - 420
     - -0.08334
     - 4.49
     - 1032
     - 166
     - 437
     - yes
   * - fast_hot
     - 55 %
     - 830
     - -0.00608
     - 6.00
     - 1214
     - 255
     - 616
     - yes
   * - fast_hot
     - 55 %
     - 1300
     - 0.00701
     - 6.15
     - 1206
     - 249
     - 605
     - yes
   * - fast_hot
     - 55 %
     - 2000
     - 0.01536
     - 6.06
     - 1225
     - 260
     - 618
     - yes
   * - fast_hot
     - 55 %
     - 3950
     - 0.01241
     - 4.86
     - 1085
     - 178
     - 475
     - yes

Each row is ``benches/tones.py --corner C --duty D --frequency F --dir build/runs/NAME``, one tone a run in a folder of its own, on the decks of commit 60cad0c (the same, apart from one comment line, up to e499563). The points past the edges were counted afterwards by ``--refit`` on the same data, for the rows run before that count was added. The runs went four at a time beside other work on an 8-core machine, and the CPU figures carry that: the two duties of one tone take the same time points to within 1.2 a period, yet differ by up to 16 % in CPU. At 420 Hz the error reads -0.064 to -0.084 dB, smaller than the -0.073 to -0.091 dB of the hand model's cores without bottom plates. The two sets of runs differ in cores and in the deck, so the two causes are not separated. Duty moves the error by at most 0.0003 dB up to 2000 Hz and by 0.006 dB at 3950 Hz (fast_hot).

The chain bench completes on the same decks without a shunt at slow_cold and at the ff/wcs/85 °C/3.0 V crossing with the bias at 0.817, at 45 and 55 % duty (``benches/chain.py --corner slow_cold --duty D`` and ``benches/chain.py --process ff --res wcs --temp 85 --vdd 3.0 --bias 0.817 --duty D``, each with a ``--dir`` of its own, commit 60cad0c). Each run is 11 decks, the normal run and ten stretched ones, of 40 to 126 s of CPU each and 730 to 850 s in all. The worst phase-end error is at s1.2 in every run: 0.0017 and 0.00012 % at slow_cold, and 0.060 and 0.0100 % at the crossing, at 45 and 55 % duty. The 0.060 % compares with the 0.058 % of the same run without bottom plates (Settling of the chain). The bench of that commit measured phase 1 only; section Phase 2 gives the runs that measure phase 2.

The simulator's time points gather at the clock edges. Each of the four edges a period takes 20 ns, yet 145 to 261 of the 1015 to 1235 points a period fall within them, and 419 to 624 fall within the edges and the first microsecond after each, where the switches' charge and the OTAs' first response settle. A longer maxstep removes points from the quiet middle of each phase, where they are cheap. At tt, 2000 Hz and 45 % duty:

.. list-table:: Maxstep against cost at tt, 2000 Hz, 45 % duty
   :header-rows: 1

   * - maxstep
     - CPU a period (s)
     - gain error (dB)
     - points a period
     - within the edges
     - within 1 us past them
   * - 50 ns
     - 5.45
     - 0.01135
     - 1235
     - 260
     - 623
   * - 1.5 us
     - 4.41
     - 0.01125
     - 789
     - 245
     - 607

(``benches/tones.py --corner tt --duty 0.45 --frequency 2000``, with and without ``--maxstep 1.5e-6``, run side by side, commit 60cad0c.) A maxstep 30 times longer cuts the points by 36 % but the CPU by only 19 %, and moves the gain by 0.0001 dB. So maxstep buys little, because the cost lies in the points at the edges, which the step control sets whatever the maxstep. The decks keep maxstep at 50 ns, the setting that the chain bench's phase-end errors were checked at against reltol 1e-6 and maxstep 20 ns (Settling of the chain).

Not run on these decks: the ideal-switch deck with the OTAs kept, the chain bench at tt and fast_hot, trapezoidal integration, and any deck of the extracted cells. The diagnostic without bottom plates ran at three tones only.
