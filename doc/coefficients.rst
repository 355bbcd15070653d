Coefficients
============

The filter is the cascade of four second-order sections of Cascade Synthesis of Switched-Capacitor Filters with Optimization (Halász, Gefferth and Hadi, translated title), section 5: an all-pass, a band-pass, an elliptic high-pass and an elliptic low-pass. Each has the analog prototype K(p) = (c p² + e p + d)/(p² + a p + b), with p normalised to 100 Hz, and becomes K(z) by the bilinear transform at the 32 kHz clock. ``specs/voiceband.toml`` holds the paper's Table 1 (mask and delay targets) and Table 2 (starting coefficients), and ``design/coefficients.toml`` the optimised coefficients that the rest of the design flow reads.

Optimisation
------------

``hoybq optimise specs/voiceband.toml`` (``bin/hoybq``, or ``python -m hoybq``) works on the analog prototype, as the paper's section 2 does. Each mask frequency f is prewarped to Omega = (2/T) tan(pi f T), where the magnitude of K(j Omega) equals that of K(z) at f exactly. A delay target is divided by dOmega/domega = 1 + (Omega T/2)² before it is compared with the analog group delay, since the bilinear transform stretches delay by that factor. The objective is the paper's: the worst amplitude margin, maximised as a min-max term, plus a weighted sum of squared delay errors (0.05 dB of margin for each squared 10 us). The margins include the held response K(z)·sin(x)/x, with x = pi f/fs, because the output pin carries a staircase. The hold's flat delay of T/2 (15.6 us) is not part of the targets.

The section types keep their structure while the 13 free coefficients move: the all-pass keeps c = 1, e = -a and d = b, the band-pass c = d = 0, and the elliptic sections e = 0. SLSQP from scipy runs from Table 2 with at most 300 iterations. It stops after 71 iterations and takes about a second. Its last digits depend on the number of BLAS threads (the seventh digit of a and b moves between one thread and two), so the ``hoybq`` package sets one thread for numpy's libraries before it loads them, and the committed file is made that way. ``make`` writes the result to ``build/design/coefficients.toml`` and ``build/optimise/coefficients.png``, and signoff compares that file with the committed one. The plot shows magnitude and delay over the voice band, the passband at a scale where the 0.17 dB margin to the mask shows, and the delay error at each target against its ±10 us bar.

The optimiser judges its own result before it writes anything. Where the worst margin is below 0 dB or a delay error above the tolerance (``--iterations 1`` gives -0.26 dB and 36 us), it prints its figures, names the miss in one line and exits with 1, leaving ``--out`` unwritten. The plot is written before the coefficients, so a plot that fails leaves no fresh coefficient file either. The specification is refused at load where a number is not finite (a bound of ``nan`` would never be checked), a field is unknown (a misspelt ``min_dB`` would be dropped), or a mask or delay frequency lies at or above half the clock.

.. include:: generated/coefficients.rst

Result
------

The table has the form of the paper's Table 3. The initial column is the paper's Table 2 start and the final one the optimised coefficients, both through scipy.signal by ``hoybq check`` below. The paper's own final column is given for comparison.

.. list-table:: Magnitude (dB) and delay (us) of K(z), from ``hoybq check`` on the start and on ``design/coefficients.toml``
   :header-rows: 1

   * - f (Hz)
     - mask (dB)
     - initial
     - final
     - final, held
     - paper's final
     - delay target
     - initial
     - final
     - paper's final
   * - 420
     - at most -29.5
     - -29.96
     - -29.67
     - -29.67
     - -29.91
     -
     -
     -
     -
   * - 830
     - 6.45 to 7.5
     - 6.37
     - 6.63
     - 6.62
     - 6.50
     - 1280
     - 1282
     - 1280.6
     - 1277
   * - 980
     - 7.60 to 8.6
     - 8.13
     - 8.43
     - 8.42
     - 8.54
     - 940
     - 923
     - 937.1
     - 944
   * - 1300
     - 8.20 to 8.6
     - 7.98
     - 8.39
     - 8.37
     - 8.45
     - 685
     - 662
     - 686.4
     - 675
   * - 1850
     - 7.60 to 8.6
     - 7.65
     - 8.43
     - 8.38
     - 8.27
     - 1370
     - 1306
     - 1369.9
     - 1362
   * - 2000
     - 6.50 to 7.5
     - 6.26
     - 6.73
     - 6.67
     - 7.18
     - 1440
     - 1343
     - 1440.0
     - 1432
   * - 3950
     - at most -29.5
     - -29.15
     - -29.67
     - -29.89
     - -54.49
     -
     -
     -
     -

The worst margin is 0.170 dB, reached at 420, 980, 1850 and 3950 Hz on K(z) and at 830, 1300 and 2000 Hz on the held response. The worst delay error is 2.86 us, at 980 Hz. The paper's final column, by comparison, keeps 0.05 dB of margin and delay errors of up to 10 us (its 1300 Hz delay is 10 us short). Its stopband at 3950 Hz is far deeper than the mask asks, which our min-max objective does not reward.

The initial column reproduces the paper's Table 3 to 0.045 dB (at 3950 Hz) and 3.0 us (at 830 Hz), which ``test_start_reproduces_the_initial_column_of_table_3`` holds.

Independent check
-----------------

``hoybq check`` never calls the optimiser's formulas. It maps each section with scipy.signal.bilinear at the clock, runs freqz and group_delay of the cascade at the specification's own frequencies, and prints the worst margin of K(z) (``mask_margin_db``), of the held response (``held_margin_db``) and the worst delay error (``delay_error_us``). Each figure is printed with its limit and whether it is met. It exits with 1 when a margin is below 0 or a delay error above the tolerance of 10 us, and a margin or delay that is not a number is an error, never a pass. ``make`` runs it on the built coefficients before the allocation, and ``hoybq allocate`` makes the same check itself and refuses coefficients that miss. Since it never sees a prewarped frequency, a wrong prewarp in the optimiser shows up here. The planted fault ``prewarp_sign_flip`` turns 1 + (Omega T/2)² into 1 - (Omega T/2)² in the optimiser, and the check then finds the 2000 Hz delay 118.6 us long. Until the kz bench reads the filter netlist, ``signoff run`` catches this fault with ``hoybq check``.

The optimiser's own margins and delay errors agree with the check to 1e-6 dB and 1e-4 us (``test_optimiser_figures_agree_with_the_check``), which also confirms the prewarp and the delay scaling against scipy's bilinear transform.
