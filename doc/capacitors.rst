Capacitors
==========

Each of the four sections is a Fleischer-Laker biquad (Fleischer and Laker, A family of active switched capacitor biquad building blocks, 1979), with its capacitors named A to L as in the reference paper's Table 4 (Cascade Synthesis of Switched-Capacitor Filters with Optimization, section 5). ``hoybq allocate design/coefficients.toml`` turns the optimised coefficients into capacitor values in units, picks the section order and the damping type of every section, sizes the unit capacitor of every integrator, splits every capacitor into unit cells, and counts the unit OTAs at every position. It writes ``design/capacitors.toml``, and ``make`` runs it after the optimiser. It first checks the coefficients against the specification (``--spec``, by default ``specs/voiceband.toml``) as ``hoybq check`` does, and refuses coefficients that miss the mask or the delays or have other section types. It prints the MIM area, the noise at fast_hot and tt and the OTA current, each beside its limit or target and marked met or missed. Where no order and damping choice can be built, it names the last choice tried and the section and capacitor that came out negative.

The biquad
----------

The first amplifier integrates on D and drives V1, the second integrates on B and drives Vo, the section's output. A section realises -K(z) with

  N(z) = D I z² + (A G - D I - D J) z + D J + A L (z - 1) + D K (z - 1)²

  Den(z) = D (F + B) z² + (A C + A E - D F - 2 D B) z + (D B - A E)

so that K(z) = N(z)/Den(z) and four sections in cascade give +K(z). Applied to the paper's Table 4, these two polynomials give its Table 3 final column to the printed digits (``test_table4_reproduces_the_final_column_of_table_3``). ``hoybq.fleischer_laker.nodes`` solves the two integrators' charge equations for V1 and Vo, and ``transfer`` gives N and Den from a set of capacitors, which the kz bench will use.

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

The OTAs' own noise is the input-referred density of the unit OTA (8.2 uVrms over the band at fast_hot, from ``design/ota_unit.toml``), spread flat over the band. At each virtual ground it is integrated like a charge on the switched capacitance there and also appears directly at its own output. N unit OTAs in parallel divide its power by N. The VCM buffer and the input hold add the plan's estimates of 35 and 30 uVrms until those cells exist.

The kT/C model was compared on a single damped integrator (1 pF switched, 4 pF integrating, 0.5 pF damping) with the hand result 2 kT (Cs + Cd)/((Ci + Cd)² (1 - a²)), a = Ci/(Ci + Cd), which it matches, and with an ngspice transient of that integrator with ideal switches and a Gaussian noise source of variance kT/C in series with every switched capacitor, drawn anew at every phase boundary with a fixed seed (``tests/test_noise_transient.py``). Over 4000 periods the transient reads 54.6 and 51.6 uVrms for two seeds against the model's 54.1 uVrms, inside a ±26 % tolerance on the power that rejects a factor of 2. That transient builds in the same assumption of one independent kT/C sample per capacitor and phase, so it checks the response and the factor 2, not how the switches share their noise on a common virtual ground.

The whole sections are checked the same way. One ideal-switch transient holds all four sections of ``design/capacitors.toml`` at fast_hot (85 °C, capacitors at 0.9 of their allocated values), each with its input held at 0 and a kT/C source in series with every switched capacitor. The sources are drawn with numpy from a fixed seed, hold one value through each phase and change only while every switch is open. Each output is sampled once a period, after phase 1, for 6000 periods after 200 for start-up, and its variance is compared with what ``noise.section_parts`` gives over 0 to 16 kHz with the output hold divided back out (``test_output_variance_matches_section_parts_and_not_twice_or_half`` in ``tests/test_section_noise.py``). The samples are correlated over a few tens of periods, so 6000 periods hold between 411 (high-pass) and 965 (band-pass) independent samples, and four spreads of the variance give the tolerances below. Every reading lies within 7 % of the model in power, and none would pass against twice or half of it. The file runs in about 26 s on one core.

.. list-table:: Output noise of each section alone, sampled once a period, fast_hot (uVrms)
   :header-rows: 1

   * - section
     - section_parts
     - transient, seed 1
     - transient, seed 2
     - tolerance on power
   * - high-pass (F)
     - 54.55
     - 52.80
     - 53.85
     - ±28 %
   * - low-pass (E)
     - 55.70
     - 57.00
     - 55.50
     - ±22 %
   * - all-pass (F)
     - 88.77
     - 89.01
     - 89.59
     - ±19 %
   * - band-pass (E)
     - 46.29
     - 46.61
     - 47.58
     - ±18 %

Like the model, the series sources give every switched capacitor kT·C of charge in each phase. That is not quite true of the F damping capacitor in phase 1, where F connects Vo to the second virtual ground beside B and so closes a loop through its own OTA. Its switches then see F and B in series, and the charge around that loop has a variance of kT·F·B/(F+B). This charge moves Vo by itself over B, whereas a charge injected in the model moves Vo by itself over F+B, so in the model's terms F's phase-1 charge is kT·F·(F+B)/B rather than kT·F. In the reset of phase 2, F sees only itself and kT·F holds. An ngspice noise analysis of the loop (switch resistance, F and B of the high-pass and of the all-pass around an ideal amplifier) agrees with this within 0.1 % and reads 7.3 and 16.2 % above the series-source value, against 1 + F/B = 7.4 and 16.3 % (``test_f_loop_noise_at_vo_follows_the_loop_charge``). On the built filter, the loop raises the kT/C noise at OUT from 110.80 to 110.94 uVrms, 0.26 % in power (``test_f_loop_raises_the_filter_ktc_noise``), and with the other shares of ``design/capacitors.toml`` the total at fast_hot from 129.53 to 129.65 uVrms. So the per-capacitor model reads 0.13 % low. Neither the model nor the allocation includes this correction.

For each of the 24 section orders and 16 damping choices, the allocation first sets the OTA cores (units) at every position: at least what settles its step, then one more at a time where it lowers the OTA noise most, until the OTA share is 50 uVrms or the OTA current reaches 140 uA. The capacitor area that meets the 115 uVrms target follows. Where that area does not fit under MIM.gR (174,800 um² a chip, the kit's DRC value, dummies included, with 2 % kept free for quantisation), the allocation takes the whole budget and the noise that it gives. A choice that meets the target beats one that does not, then the least area wins, and among choices short of the target the least noise wins.

Result
------

No choice meets 115 uVrms. The least noise, 129.5 uVrms at fast_hot, comes from the order high-pass (F), low-pass (E), all-pass (F), band-pass (E), with 173,045 um² of MIM including 9,431 um² of dummy strips, and 21 OTA cores in 9 positions drawing 119.0 uA. So the noise target gives by 14.5 uVrms (13 %), while the MIM area and the OTA current hold. The 150 uVrms row keeps 20 uV of margin on this estimate. Run 384 choices in about 6 s (``hoybq allocate design/coefficients.toml``).

.. list-table:: Noise at OUT, 0.3 to 3.4 kHz, by source (uVrms, ``design/capacitors.toml``)
   :header-rows: 1

   * - source
     - tt
     - fast_hot
   * - kT/C of the switched capacitors
     - 96.2
     - 110.8
   * - unit OTAs
     - 44.6
     - 48.7
   * - VCM divider and buffer (plan's estimate)
     - 30.4
     - 35.0
   * - input hold (plan's estimate)
     - 26.1
     - 30.0
   * - total (RSS)
     - 113.4
     - 129.5

The plan expected 80 uVrms of kT/C noise from 225 pF with a generic two-integrator model. Here 246 pF gives 111 uVrms at fast_hot, because the high-Q sections peak their internal noise and the allocation counts every switched capacitor with its own noise response. Reaching the target needs about 20 uVrms less from the OTA, VCM and hold shares together, or more MIM area than the chip rule allows.

The tables give every capacitor in units of its integrator's unit and in fF, and its cells: whole unit cells plus at most one fractional cell of 1 to 2 units with the unit's perimeter-to-area ratio, on the 5 nm grid. Every capacitor comes within 0.01 % of its ratio. The unit of the first and the second integrator is given with each section.

.. list-table:: 1. High-pass, F-type, units of 600 and 740 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 2.112
     - 1563
     - 1 + 32.445 x 16.830 um
   * - B
     - 13.550
     - 10029
     - 12 + 54.800 x 13.890 um
   * - C
     - 3.222
     - 1934
     - 2 + 34.760 x 13.995 um
   * - D
     - 19.300
     - 11584
     - 18 + 38.385 x 13.480 um
   * - F
     - 1
     - 740
     - 1
   * - G
     - 1
     - 600
     - 1
   * - K
     - 20.329
     - 15046
     - 19 + 44.125 x 14.790 um

.. list-table:: 2. Low-pass, E-type, units of 3823 and 1369 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 3.831
     - 5244
     - 2 + 92.400 x 18.020 um
   * - B
     - 10.395
     - 14229
     - 9 + 64.445 x 19.685 um
   * - C
     - 1.721
     - 6580
     - 142.995 x 30.610 um
   * - D
     - 4.656
     - 17798
     - 3 + 136.030 x 30.955 um
   * - E
     - 1.396
     - 5337
     - 107.915 x 32.900 um
   * - G
     - 1
     - 3823
     - 1
   * - K
     - 1
     - 1369
     - 1

.. list-table:: 3. All-pass, F-type, units of 5633 and 2916 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 5.271
     - 15367
     - 4 + 81.785 x 30.125 um
   * - B
     - 6.144
     - 17914
     - 5 + 68.250 x 32.505 um
   * - C
     - 1
     - 5633
     - 1
   * - D
     - 5.076
     - 28593
     - 4 + 83.300 x 48.410 um
   * - F
     - 1
     - 2916
     - 1
   * - G
     - 1
     - 5633
     - 1
   * - I
     - 6.144
     - 17914
     - 5 + 68.250 x 32.505 um
   * - J
     - 7.144
     - 20830
     - 6 + 68.250 x 32.505 um

.. list-table:: 4. Band-pass, E-type, units of 1393 and 1653 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 1.900
     - 3140
     - 106.290 x 19.630 um
   * - B
     - 7.595
     - 12552
     - 6 + 85.145 x 20.575 um
   * - C
     - 1
     - 1393
     - 1
   * - D
     - 5.417
     - 7548
     - 4 + 66.470 x 19.730 um
   * - E
     - 3.736
     - 5205
     - 2 + 87.170 x 18.430 um
   * - I
     - 1
     - 1653
     - 1
   * - L
     - 2.851
     - 3973
     - 1 + 94.520 x 18.130 um

OTA positions
-------------

Every position's step is the largest change of its output in one period for a full-level input (0.25 Vrms) anywhere in 0.3 to 3.4 kHz. Its load C_Leff is the capacitance on its output plus its integrating capacitor times (1 - beta), where beta is the integrating capacitor over all the capacitance on its virtual ground. The last OTA carries the 5 pF of the OUT pin, and the hold drives the first section's input branches with beta = 1 (flip-around). A position settles when slewing at N times the unit's tail current and linear settling with N times its gm bring the step to 0.1 % within 45 % of the period. The unit's tail current (2.07 uA) and gm (20.2 uS at fast_hot, from its unity-gain frequency into 10 pF) are both taken 18.3 % low, the bias tree's least current at the ff/wcs/85 °C crossing. The settling time is given for the settling count.

Each position also gets the load and beta of each phase from the branch table of the section (which capacitor connects to which node in each phase), and the charge that its output delivers in each phase for the full-level input: switched capacitors take the whole output voltage against the level they were reset to, and the held ones and the integrating capacitor the step. Both outputs of a section settle in phase 1 and hold through phase 2, where they only charge the capacitors that sample them (A on V1, and the next section's J). At s2.2 that gives 40.0 pF with beta 0.683 in phase 1, against the 60.8 pF of C_Leff that lumps the all-pass's J in, and 27.4 pF with beta 0.912 in phase 2. Its output delivers 30.7 pC in phase 1, where 30.1 pF of switched capacitors (its own C, the all-pass's G and I) take the whole output voltage and E and B the step, against 14.1 pC by its phase-1 load times the step. The units are still set from C_Leff, beta and the step until a chain model of both phases sets them. The position OTAs' phase-margin table uses the loads of each phase (OTA design note, section Stability at the positions' loads).

.. list-table:: OTA positions (``design/capacitors.toml``), sN.1 is V1 and sN.2 is Vo of the section at position N
   :header-rows: 1

   * - position
     - C_Leff (pF)
     - beta
     - phase 1: C_L (pF), beta
     - phase 2: C_L (pF), beta
     - charge, phase 1 / 2 (pC)
     - step (V)
     - units for settling
     - units
     - settling (us)
   * - hold
     - 15.65
     - 1
     - 15.65, 1
     - 15.05, 1
     - 3.56 / 0.00
     - 0.232
     - 1
     - 1
     - 6.97
   * - s1.1
     - 3.64
     - 0.821
     - 2.08, 0.821
     - 1.56, 1
     - 1.79 / 1.49
     - 0.155
     - 1
     - 1
     - 1.86
   * - s1.2
     - 14.22
     - 0.366
     - 14.22, 0.366
     - 7.39, 0.400
     - 6.62 / 0.00
     - 0.350
     - 2
     - 2
     - 8.16
   * - s2.1
     - 13.60
     - 0.531
     - 8.35, 0.531
     - 9.35, 0.769
     - 6.48 / 5.00
     - 0.364
     - 1
     - 2
     - 11.11
   * - s2.2
     - 60.81
     - 0.683
     - 39.98, 0.683
     - 27.42, 0.912
     - 30.68 / 19.84
     - 0.352
     - 3
     - 3
     - 13.31
   * - s3.1
     - 23.45
     - 0.717
     - 8.08, 0.717
     - 15.37, 1
     - 10.18 / 14.64
     - 0.356
     - 2
     - 3
     - 7.41
   * - s3.2
     - 27.81
     - 0.239
     - 27.81, 0.239
     - 3.97, 1
     - 13.43 / 0.00
     - 0.352
     - 4
     - 6
     - 12.17
   * - s4.1
     - 7.54
     - 0.417
     - 9.40, 0.417
     - 12.28, 0.451
     - 4.29 / 2.99
     - 0.342
     - 1
     - 2
     - 7.65
   * - s4.2
     - 15.07
     - 0.724
     - 15.07, 0.724
     - 10.20, 1
     - 8.01 / 0.00
     - 0.337
     - 1
     - 1
     - 9.36

Each position is one position OTA of N cores (OTA note, section Position OTAs), which draws N core currents and the current of one bias leg, the unit current that the tree sources into its IBIAS included. With 5.011 uA a core and 1.534 uA a bias leg at fast_hot, the highest of the three corners (``design/ota_unit.toml``, from the ota benches of the signoff run of 24 December 2026 on the extracted cells of one and six cores), the 21 cores in 9 positions draw 21 · 5.011 + 9 · 1.534 = 119.0 uA, against the 140 uA of the plan's supply budget. The first plan placed 21 whole units with a bias leg each, 21 · 6.545 = 137.4 uA at the same corner, so one bias leg a position saves 12 legs and 18.4 uA (13 %). The allocation stops adding cores when the OTA share reaches its 50 uVrms budget, so the counts are the same as before and the saving is left as supply margin. The second OTA of the low-pass (s2.2) drives the all-pass's large input branches and needs 13.3 of the 14.1 us even with three units. The settling model is a hand model of slewing and one pole. The settling bench per position comes with the first biquad.
