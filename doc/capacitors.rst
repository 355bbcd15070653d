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

The whole sections are checked the same way. One ideal-switch transient holds all four sections of ``design/capacitors.toml`` at fast_hot (85 °C, capacitors at 0.9 of their allocated values), each with its input held at 0 and a kT/C source in series with every switched capacitor. The sources are drawn with numpy from a fixed seed, hold one value through each phase and change only while every switch is open. Each output is sampled once a period, after phase 1, for 6000 periods after 200 for start-up, and its variance is compared with what ``noise.section_parts`` gives over 0 to 16 kHz with the output hold divided back out (``test_output_variance_matches_section_parts_and_not_twice_or_half`` in ``tests/test_section_noise.py``). The samples are correlated over a few tens of periods, so 6000 periods hold between 411 (high-pass) and 965 (band-pass) independent samples, and four spreads of the variance give the tolerances below. Every reading lies within 4 % of the model in power, and none would pass against twice or half of it. The file runs in about 26 s on one core.

.. list-table:: Output noise of each section alone, sampled once a period, fast_hot (uVrms)
   :header-rows: 1

   * - section
     - section_parts
     - transient, seed 1
     - transient, seed 2
     - tolerance on power
   * - high-pass (F)
     - 55.72
     - 54.65
     - 56.42
     - ±28 %
   * - low-pass (F)
     - 57.49
     - 57.73
     - 56.99
     - ±22 %
   * - all-pass (F)
     - 90.69
     - 92.02
     - 91.24
     - ±19 %
   * - band-pass (E)
     - 47.29
     - 47.43
     - 47.04
     - ±18 %

Like the model, the series sources give every switched capacitor kT·C of charge in each phase. That is not quite true of the F damping capacitor in phase 1, where F connects Vo to the second virtual ground beside B and so closes a loop through its own OTA. Its switches then see F and B in series, and the charge around that loop has a variance of kT·F·B/(F+B). This charge moves Vo by itself over B, whereas a charge injected in the model moves Vo by itself over F+B, so in the model's terms F's phase-1 charge is kT·F·(F+B)/B rather than kT·F. In the reset of phase 2, F sees only itself and kT·F holds. An ngspice noise analysis of the loop (switch resistance, F and B of the high-pass, the low-pass and the all-pass around an ideal amplifier) agrees with this within 0.1 % and reads 7.3, 12.4 and 16.2 % above the series-source value, against 1 + F/B = 7.4, 12.4 and 16.3 % (``test_f_loop_noise_at_vo_follows_the_loop_charge``). On the built filter, the loop raises the kT/C noise at OUT from 113.25 to 113.47 uVrms, 0.40 % in power (``test_f_loop_raises_the_filter_ktc_noise``), and with the other shares of ``design/capacitors.toml`` the total at fast_hot from 131.46 to 131.65 uVrms. So the per-capacitor model reads 0.14 % low. Neither the model nor the allocation includes this correction.

For each of the 24 section orders and 16 damping choices, the allocation first sets the OTA cores (units) at every position: at least what settles its step, then one more at a time where it lowers the OTA noise most, until the OTA share is 50 uVrms or the OTA current reaches 140 uA. The capacitor area that meets the 115 uVrms target follows. Where that area does not fit under MIM.gR (174,800 um² a chip, the kit's DRC value, dummies included, with 2 % kept free for quantisation), the allocation takes the whole budget and the noise that it gives. A choice that meets the target beats one that does not, then the least area wins, and among choices short of the target the least noise wins.

Result
------

No choice meets 115 uVrms. The least noise, 131.5 uVrms at fast_hot, comes from the order high-pass (F), low-pass (F), all-pass (F), band-pass (E), with 173,048 um² of MIM including 10,164 um² of dummy strips and the input hold's 6,900 um², and 21 OTA cores in 9 positions drawing 119.0 uA. So the noise target gives by 16.5 uVrms (14 %), while the MIM area and the OTA current hold. The 150 uVrms row keeps 18.5 uV of margin on this estimate. Run 384 choices in about 6 s (``hoybq allocate design/coefficients.toml``).

.. list-table:: Noise at OUT, 0.3 to 3.4 kHz, by source (uVrms, ``design/capacitors.toml``)
   :header-rows: 1

   * - source
     - tt
     - fast_hot
   * - kT/C of the switched capacitors
     - 98.4
     - 113.3
   * - OTA cores
     - 44.2
     - 48.3
   * - VCM divider and buffer (plan's estimate)
     - 30.4
     - 35.0
   * - input hold (its sampling capacitors and OTA)
     - 26.4
     - 30.0
   * - total (RSS)
     - 115.1
     - 131.5

The plan expected 80 uVrms of kT/C noise from 225 pF with a generic two-integrator model. Here 236 pF gives 113 uVrms at fast_hot, because the high-Q sections peak their internal noise and the allocation counts every switched capacitor with its own noise response. That alone leaves 20 uVrms (RSS) of the 115 uV target for the OTA, VCM and hold shares, which take 67 uVrms together, so the target needs more MIM area than the chip rule allows.

The input hold
--------------

The hold samples IN on one of two capacitors against VCM while the other is flipped around the hold's OTA for the whole period, so its output is valid for a whole period (ping-pong). Each held value carries the kT/C of one sampling, and the hold's OTA noise stays in its output, because the capacitors sample against VCM rather than against the OTA's input. Both reach OUT through the whole cascade, whose response is the same for every section order. The allocation sizes the two capacitors so that the two parts together meet the hold's 30 uVrms share at fast_hot, and counts them and their dummy strips in the MIM area before it sizes the sections' capacitors (``[hold]`` in ``design/capacitors.toml``).

.. list-table:: Input hold (``design/capacitors.toml``)
   :header-rows: 1

   * - figure
     - value
   * - sampling capacitor, each of two
     - 4488 fF, one cell of 54.645 um
   * - MIM area with dummy strips
     - 6900 um²
   * - kT/C at OUT, fast_hot
     - 26.48 uVrms
   * - OTA (one core) at OUT, fast_hot
     - 14.10 uVrms
   * - total at OUT, fast_hot and tt
     - 30.00 and 26.37 uVrms

The kT/C part is the sampled noise of variance kT/C a period, held, through the cascade: 2 kT/(C·fs) times the band integral of |K·sin(x)/x|², which ``test_kt_over_c_at_fast_hot_by_hand`` repeats from the file's capacitor. For a flat response the integral agrees with a quadrature of sin(x)/x squared within 1e-5. The plan's estimate was two capacitors of about 4.4 pF and 5,900 um².

The tables give every capacitor in units of its integrator's unit and in fF, and its cells: whole unit cells plus at most one fractional cell of 1 to 2 units with the unit's perimeter-to-area ratio, on the 5 nm grid. Every capacitor comes within 0.01 % of its ratio. The unit of the first and the second integrator is given with each section.

.. list-table:: 1. High-pass, F-type, units of 575 and 709 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 2.112
     - 1498
     - 1 + 31.790 x 16.455 um
   * - B
     - 13.550
     - 9609
     - 12 + 53.640 x 13.595 um
   * - C
     - 3.222
     - 1853
     - 2 + 34.060 x 13.680 um
   * - D
     - 19.300
     - 11097
     - 18 + 37.560 x 13.195 um
   * - F
     - 1
     - 709
     - 1
   * - G
     - 1
     - 575
     - 1
   * - K
     - 20.329
     - 14416
     - 19 + 43.150 x 14.490 um

.. list-table:: 2. Low-pass, F-type, units of 3988 and 1497 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 3.851
     - 5766
     - 2 + 97.965 x 18.795 um
   * - B
     - 9.246
     - 13844
     - 8 + 56.795 x 21.830 um
   * - C
     - 1.721
     - 6864
     - 0 + 146.060 x 31.265 um
   * - D
     - 4.680
     - 18664
     - 3 + 141.560 x 31.485 um
   * - F
     - 1.149
     - 1720
     - 0 + 49.290 x 23.185 um
   * - G
     - 1
     - 3988
     - 1
   * - K
     - 1
     - 1497
     - 1

.. list-table:: 3. All-pass, F-type, units of 5397 and 2794 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 5.271
     - 14722
     - 4 + 80.050 x 29.485 um
   * - B
     - 6.144
     - 17162
     - 5 + 66.790 x 31.820 um
   * - C
     - 1
     - 5398
     - 1
   * - D
     - 5.076
     - 27398
     - 4 + 81.540 x 47.385 um
   * - F
     - 1
     - 2793
     - 1
   * - G
     - 1
     - 5398
     - 1
   * - I
     - 6.144
     - 17162
     - 5 + 66.790 x 31.820 um
   * - J
     - 7.144
     - 19956
     - 6 + 66.790 x 31.820 um

.. list-table:: 4. Band-pass, E-type, units of 1335 and 1584 fF
   :header-rows: 1

   * - capacitor
     - units
     - fF
     - cells
   * - A
     - 1.900
     - 3009
     - 0 + 104.050 x 19.215 um
   * - B
     - 7.595
     - 12029
     - 6 + 83.370 x 20.135 um
   * - C
     - 1
     - 1335
     - 1
   * - D
     - 5.417
     - 7232
     - 4 + 65.065 x 19.310 um
   * - E
     - 3.736
     - 4987
     - 2 + 85.320 x 18.040 um
   * - I
     - 1
     - 1584
     - 1
   * - L
     - 2.851
     - 3806
     - 1 + 92.490 x 17.750 um

OTA positions
-------------

Every position's step is the largest change of its output in one period for a full-level input (0.25 Vrms) anywhere in 0.3 to 3.4 kHz. Its load C_Leff is the capacitance on its output plus its integrating capacitor times (1 - beta), where beta is the integrating capacitor over all the capacitance on its virtual ground. The last OTA carries the 5 pF of the OUT pin, and the hold drives the first section's input branches with beta = 1 (flip-around). A position settles when slewing at N times the unit's tail current and linear settling with N times its gm bring the step to 0.1 % within 45 % of the period. The unit's tail current (2.07 uA) and gm (20.2 uS at fast_hot, from its unity-gain frequency into 10 pF) are both taken 18.3 % low, the bias tree's least current at the ff/wcs/85 °C crossing. The settling time is given for the settling count.

Each position also gets the load and beta of each phase from the branch table of the section (which capacitor connects to which node in each phase), and the charge that its output delivers in each phase for the full-level input: switched capacitors take the whole output voltage against the level they were reset to, and the held ones and the integrating capacitor the step. Both outputs of a section settle in phase 1 and hold through phase 2, where they only charge the capacitors that sample them (A on V1, and the next section's J). At s2.2 that gives 36.6 pF with beta 0.607 in phase 1, against the 56.6 pF of C_Leff that lumps the all-pass's J in, and 21.3 pF with beta 0.902 in phase 2. Its output delivers 30.9 pC in phase 1, where 31.1 pF of switched capacitors (its own C and F, the all-pass's G and I) take the whole output voltage and B the step, against 12.9 pC by its phase-1 load times the step. The units are still set from C_Leff, beta and the step until a chain model of both phases sets them. The position OTAs' phase-margin table uses the loads of each phase (OTA design note, section Stability at the positions' loads).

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
     - 14.99
     - 1
     - 14.99, 1
     - 14.42, 1
     - 3.41 / 0.00
     - 0.232
     - 1
     - 1
     - 6.68
   * - s1.1
     - 3.49
     - 0.821
     - 1.99, 0.821
     - 1.50, 1
     - 1.72 / 1.43
     - 0.155
     - 1
     - 1
     - 1.79
   * - s1.2
     - 14.14
     - 0.366
     - 14.14, 0.366
     - 7.26, 0.400
     - 6.65 / 0.00
     - 0.350
     - 2
     - 2
     - 8.11
   * - s2.1
     - 12.63
     - 0.632
     - 6.86, 0.632
     - 5.77, 1
     - 6.77 / 5.49
     - 0.363
     - 1
     - 2
     - 8.88
   * - s2.2
     - 56.55
     - 0.607
     - 36.59, 0.607
     - 21.31, 0.902
     - 30.91 / 19.01
     - 0.352
     - 3
     - 3
     - 13.67
   * - s3.1
     - 22.47
     - 0.717
     - 7.74, 0.717
     - 14.72, 1
     - 9.75 / 14.03
     - 0.356
     - 2
     - 3
     - 7.10
   * - s3.2
     - 26.64
     - 0.239
     - 26.64, 0.239
     - 3.81, 1
     - 12.87 / 0.00
     - 0.352
     - 4
     - 6
     - 11.66
   * - s4.1
     - 7.23
     - 0.417
     - 9.22, 0.417
     - 11.98, 0.451
     - 4.18 / 2.87
     - 0.342
     - 1
     - 2
     - 7.33
   * - s4.2
     - 14.65
     - 0.724
     - 14.65, 0.724
     - 9.99, 1
     - 7.75 / 0.00
     - 0.337
     - 1
     - 1
     - 9.10

Each position is one position OTA of N cores (OTA note, section Position OTAs), which draws N core currents and the current of one bias leg, the unit current that the tree sources into its IBIAS included. With 5.011 uA a core and 1.534 uA a bias leg at fast_hot, the highest of the three corners (``design/ota_unit.toml``, from the ota benches of the signoff run of 24 December 2026 on the extracted cells of one and six cores), the 21 cores in 9 positions draw 21 · 5.011 + 9 · 1.534 = 119.0 uA, against the 140 uA of the plan's supply budget. The first plan placed 21 whole units with a bias leg each, 21 · 6.545 = 137.4 uA at the same corner, so one bias leg a position saves 12 legs and 18.4 uA (13 %). The allocation stops adding cores when the OTA share reaches its 50 uVrms budget, so the counts are the same as before and the saving is left as supply margin. The second OTA of the low-pass (s2.2) drives the all-pass's large input branches and needs 13.7 of the 14.1 us even with three units. The settling model is a hand model of slewing and one pole, each position alone. The chain bench below checks it with the whole cascade.

Settling of the chain
---------------------

In phase 1 the positions do not settle alone. K and L are unswitched, and G, I and C take the moving output of the stage before into the next virtual ground, so the hold, the second integrators and section 4 settle as one chain, each waiting for the one before as far as its coupling asks. ``benches/chain.py`` runs that chain at transistor level: the hold and all eight positions with their position OTAs (schematic), the capacitors of ``design/capacitors.toml`` as ideal capacitors, MOS switches (NMOS alone where both nodes stay near VCM, transmission gates where a node swings, 0.1 um of NMOS width per pF with a 1 um floor), and both clock phases from a CLK of 45 % duty with 0.2 us gaps, so that phase 1 lasts 13.66 us. An ideal full-period hold of a full-level sine (0.354 V peak) drives the hold's OTA, and 5 pF hangs on OUT. The run starts from the periodic steady state of the same network with VCVS amplifiers and ideal switches, handed over as .ic after 300 periods, so every switched capacitor takes its whole output voltage against its reset level from the first period on, as in use. A step from rest would hide that charge.

Each position's error is its output at the end of phase 1 less its output at the end of a run in which that one phase 1 lasts ten times longer, over ten periods that cover half a cycle of the sine. The table gives the largest error over those periods, in % of the position's largest step. The frequency is the one of the largest step of any position in the band (1976 Hz, at s2.1). The runs use Gear integration at reltol 1e-5 and maxstep 50 ns. At the worst case they agree with reltol 1e-6 and maxstep 20 ns within 0.0004 % of every step, and stretching phase 1 twenty times instead of ten moves the settled values by 0.02 uV. Each run takes about 4 minutes on two cores (``benches/chain.py --corner slow_cold --bias B``, and ``--process ff --res wcs --temp 85 --vdd 3.0 --bias B``, runs of 24 December 2026 on the allocation above).

.. list-table:: Phase-end error of each position in % of its step, chain bench, 1976 Hz at 0.354 V peak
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

With the nominal bias every position settles to 0.03 % or better at both conditions. With the bias tree at its least current (0.817 of nominal, the ff/wcs/85 °C crossing of the bias cell) the all-pass's output s3.2 (six cores) and the band-pass's output s4.2 (one core) miss the 0.1 % that the allocation settles each position to, with 0.176 and 0.157 %, at the crossing. These two end the phase-1 chain, where s3.2 waits for s2.2 through the all-pass's I (I/B = 1) and s4.2 for s3.2. The 18 % less current costs a factor of six in error, because the slewing part of the phase grows and leaves less time for the linear tail. Both are listed as the miss chain_settling_crossing. The chain model of the allocation, the settling accuracy that the error budget's 0.03 dB share asks for, and the core counts that follow from them are not built yet, so the counts above are still the hand model's.

The VCVS start is a steady sine to 0.004 % of the step, but the transistor network's own steady state differs from it by up to 1.2 % of the step (at s1.1, whose step is only 79 mV), and that difference decays slowly. The normal and the stretched runs share the same history, so it moves the measured error by about 1 % of itself. The bench measures phase 1 only. Phase 2, in which V1 charges A and each output charges the next section's J, is the longer phase and is not measured.
