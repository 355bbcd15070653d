Unit OTA
========

``hoybq_ota`` is the one amplifier of the macro. Every OTA position of the filter places N copies of it in parallel, with inputs, output and bias shared, so gain, swing and noise density are those of the unit while gm, slew and current scale with N.

Circuit
-------

The OTA is a single-stage folded cascode with a PMOS input pair (``in_p``, ``in_n``) and NMOS folding sinks (``sink_l``, ``sink_r``). NMOS cascodes (``ncas``) fold the signal up into a wide-swing PMOS cascode mirror (``pcas``, ``mir``), whose left side is the diode, so the output is taken on the right. INP is the gate on the diode side and INN the gate on the output side. There is no compensation capacitor, and the load capacitance sets the dominant pole. The phase margin is therefore lowest into small loads. It is 85° into 10 pF and falls to about 60° into 0.5 to 1 pF, where the unity-gain frequency of a few MHz reaches the non-dominant poles of the cell. Four units in parallel into 0.1 pF keep 51° at slow_cold, the least of every load and corner in the table.

.. list-table::
   :header-rows: 1

   * - units
     - load (pF)
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - 0.1
     - 60.1° at 12.7 MHz
     - 59.5° at 13.4 MHz
     - 60.9° at 11.2 MHz
   * - 1
     - 0.5
     - 59.6° at 4.44 MHz
     - 59.4° at 4.70 MHz
     - 59.9° at 3.91 MHz
   * - 1
     - 1
     - 63.9° at 2.77 MHz
     - 63.8° at 2.94 MHz
     - 64.1° at 2.44 MHz
   * - 1
     - 2
     - 71.3° at 1.63 MHz
     - 71.3° at 1.73 MHz
     - 71.5° at 1.43 MHz
   * - 1
     - 10
     - 85.2° at 368 kHz
     - 85.2° at 389 kHz
     - 85.3° at 322 kHz
   * - 4
     - 0.1
     - 52.3° at 27.4 MHz
     - 51.4° at 28.7 MHz
     - 53.7° at 24.4 MHz
   * - 4
     - 0.5
     - 60.1° at 11.0 MHz
     - 59.5° at 11.6 MHz
     - 60.8° at 9.70 MHz
   * - 4
     - 1
     - 59.1° at 6.98 MHz
     - 58.7° at 7.38 MHz
     - 59.5° at 6.14 MHz

The table gives phase margin and unity-gain frequency on the extracted cell, from ``benches/ota_margins.py --netlist build/extracted/hoybq_ota.spice --stability-only``. It uses the loop of the ota bench (see Performance), and for four units it places four instances with shared inputs, output and bias nets, each fed by a unit current source of its own. On the schematic (``benches/ota_margins.py``) every margin is 0.2 to 1.4° higher. In the same runs the open-loop phase (``gain.txt`` of each load) is already about -117° at 3 MHz at tt, whatever the load.

The cell makes its own bias from one unit current. The bias tree sources 0.5 uA into IBIAS, where it flows through the cascoded NMOS reference (``nrefc``, ``nref``) to VSS. From that reference:

- ``nleg`` pulls 0.5 uA out of the PMOS diode ``pdio``, which gives the gate voltage of the tail (four times the diode, 2 uA),
- ``pleg`` copies half of that into the long NMOS diode ``ncb``, which gives the NMOS cascode voltage (vcn),
- ``nlegb`` pulls half the unit current out of the long PMOS diode ``pcb``, which gives the PMOS cascode voltage (vcp).

The vbp leg is deliberately not cascoded. With a cascode on vcn there, the bias had a second stable state with vcn near 0 V and no current anywhere: vcn needs vbp, which needed vcn. The extracted cell fell into it at slow_cold (the gain deck found a dead OTA at -127 dB), and a supply ramp from 0 V settled there at both ramp rates tried (1 us and 1 ms, slow_cold, schematic). Without that cascode every leg hangs off IBIAS, and the test that ramps VDD from 0 V with all nodes discharged, fast (1 us) and slow (1 ms), finds the working state (vcn about 0.9 V, 6.5 uA from VDD).

The sinks fold 1.21 times the tail current (2.50 against 2.07 uA at tt, 1.208 to 1.216 over the three corners in the .op of ``benches/ota_margins.py``), so a full slew in either direction leaves the folding branch on the losing side with I_sink - I_tail, 0.43 to 0.45 uA, and the cascodes never cut off. The slew rate is set by the tail in both directions.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - INP
     - input
     - non-inverting input
   * - INN
     - input
     - inverting input
   * - OUT
     - output
     - single-ended output
   * - IBIAS
     - input
     - unit current, 0.5 uA sourced into the pin
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground and substrate

Sizes
-----

The sizes are in ``design/sizing.toml``, hand-written for this first version. The input pair is wide (40/1 um) to reach a high gm/Id and to keep its flicker noise down. Sinks and mirror devices are long (8 um) and narrow, so their gm, and with it their share of the noise, stays low. The cascode bias diodes are long (12 um and 8 um) to put the sinks and mirror devices just above saturation, which sets the swing.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - fingers
     - current (uA, tt)
   * - in_p, in_n
     - pmos
     - 40 / 1
     - 8
     - 1.03
   * - tail
     - pmos
     - 8 / 4
     - 4
     - 2.07
   * - sink_l, sink_r
     - nmos
     - 10 / 8
     - 5
     - 2.50
   * - ncas_l, ncas_r
     - nmos
     - 12 / 2
     - 6
     - 1.47
   * - pcas_l, pcas_r
     - pmos
     - 16 / 1
     - 8
     - 1.47
   * - mir_l, mir_r
     - pmos
     - 12 / 8
     - 6
     - 1.47
   * - nref, nleg
     - nmos
     - 2 / 8
     - 1
     - 0.50, 0.52
   * - nrefc
     - nmos
     - 2 / 1
     - 1
     - 0.50
   * - pdio
     - pmos
     - 2 / 4
     - 1
     - 0.52
   * - pleg / ncb
     - pmos / nmos
     - 1 / 4, 0.5 / 12
     - 1
     - 0.27
   * - nlegb / pcb
     - nmos / pmos
     - 1 / 8, 0.5 / 8
     - 1
     - 0.24

The unit draws 6.5 uA at every corner, the 0.5 uA of IBIAS included. The 140 uA that the supply budget gives all OTA positions buys 21 units.

With OUT at VCM the folding sinks sit only 74 to 83 mV above their saturation voltage, the thinnest margin in the signal path, and the mirror devices 118 to 147 mV. The sinks' Vds is the floor under ncas_r, so the low swing edge is the sinks' saturation voltage plus this margin plus the saturation voltage of ncas_r. With OUT moved to 0.4 V it is ncas_r that reaches the edge of saturation (-8, +2 and -40 mV at tt, slow_cold and fast_hot), while the sinks keep 65 to 75 mV. The table gives Vds - Vdsat with OUT at VCM, where Vdsat is the PSP model's own saturation voltage (vdss), for the lesser device of each pair. It comes from ``benches/ota_margins.py`` on the schematic, which prints every device at VCM and at 0.4 V.

.. list-table::
   :header-rows: 1

   * - devices
     - tt (mV)
     - slow_cold (mV)
     - fast_hot (mV)
   * - in_p, in_n
     - 2168
     - 2054
     - 2228
   * - tail
     - 524
     - 361
     - 705
   * - sink_l, sink_r
     - 78
     - 81
     - 74
   * - ncas_l, ncas_r
     - 1237
     - 1098
     - 1353
   * - pcas_l, pcas_r
     - 461
     - 562
     - 299
   * - mir_l, mir_r
     - 127
     - 118
     - 146

Layout
------

``layout/hoybq_ota.py`` draws the cell from the same sizing file and takes its wiring from the netlist template. Every device is an IHP PCell (nmosHV, pmosHV). The two NMOS rows share a routing channel, and so do the two PMOS rows inside one n-well. The input pair is interleaved ABBA when its finger count is even. The cell sits in a closed p+ ring on VSS, and the n-well in a closed n+ ring on VDD. Ports are labelled on metal in the top cell, with INP, INN and IBIAS reaching the left edge and OUT the right edge. The cell is 107.1 by 27.8 um (2973 um²).

Performance
-----------

The ota bench (``benches/ota.py``) closes a unity-feedback loop through 10^13 H with 1 F from INN to ground. The loop sets the operating point at DC and is open above a few uHz, so the gain at 0.1 Hz is the open-loop DC gain. Phase margin and unity-gain frequency come from the same loop with 10 pF on OUT. The swing is taken from 71 such operating points, with a DC shift in the loop that moves OUT while the inputs stay at VCM. It is the output range over which the open-loop gain stays at or above 60 dB, the limit of the ota_gain row. The slew rates are the 20 to 80 % slopes of a 1 V step in unity gain into 20 pF, and the lowest folding-branch current is read from 0 V probes in series with the NMOS cascodes while OUT is between 10 and 90 % of its step.

The table gives the figures that the ota bench printed in ``signoff run signoff/hoybq.toml`` on the extracted cell (run of 23 December 2026, on this sizing and layout).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - DC gain (dB)
     - 90.5
     - 90.7
     - 89.5
   * - unity-gain frequency, 10 pF (kHz)
     - 368
     - 389
     - 322
   * - phase margin, 10 pF (deg)
     - 85.2
     - 85.2
     - 85.3
   * - swing low (V)
     - 0.377
     - 0.365
     - 0.410
   * - swing high (V)
     - 2.945
     - 2.690
     - 3.110
   * - input noise at 1 kHz (nV/√Hz)
     - 149
     - 143
     - 164
   * - input noise, 0.3 to 3.4 kHz (uVrms)
     - 7.5
     - 7.2
     - 8.2
   * - slew rising, 20 pF (V/us)
     - 0.102
     - 0.102
     - 0.102
   * - slew falling, 20 pF (V/us)
     - 0.102
     - 0.102
     - 0.102
   * - lowest folding-branch current (uA)
     - 0.41
     - 0.44
     - 0.40

At slow_cold (3.0 V) the swing reaches 0.37 to 2.69 V, which holds the 0.4 to 2.6 V that the plan asks for at 3.0 V. Outside CI the schematic was also run at 3.0 V and 85 °C with ff and with ss transistors (``benches/ota.py --process ff --temp 85 --vdd 3.0``, and ``ss``). There the low edge is 0.41 and 0.42 V, 10 to 20 mV short of 0.4 V. The gain and the high edge (2.62 V and more) hold. The crossings run of the whole macro will repeat this on the extracted cell.

Hand checks
-----------

The DC gain was compared with gm·ro from the operating point of the schematic, A = gm_in · (R_up || R_down), where each side is a cascode, R = (1 + (gm + gmb)·ro_cascode)·R_below + ro_cascode. ``benches/ota.py --corner CORNER --hand`` prints both for the schematic, and the test ``test_simulated_gain_agrees_with_gm_ro`` repeats the comparison at tt with a 3 dB tolerance.

.. list-table::
   :header-rows: 1

   * - corner
     - gm·ro (dB)
     - simulated (dB)
   * - tt
     - 90.66
     - 90.53
   * - slow_cold
     - 90.72
     - 90.66
   * - fast_hot
     - 89.92
     - 89.54

The slew rate of 0.102 V/us matches I_tail/C = 2.07 uA / 20 pF = 0.103 V/us, and the lowest folding-branch current of 0.40 to 0.44 uA matches I_sink - I_tail = 2.50 - 2.07 = 0.43 uA.

The unity-gain frequency into 10 pF matches gm/(2πC) of the input device from the operating point: 374 against 369 kHz at tt, 395 against 390 kHz at slow_cold and 328 against 323 kHz at fast_hot (``benches/ota_margins.py`` on the schematic prints ``hand_ugf_1x_10pf_khz`` beside ``ugf_1x_10pf_khz``). The test ``test_ugf_into_10_pf_agrees_with_gm_over_c`` repeats this at tt with a 25 % tolerance, and ``test_phase_margin_of_a_known_two_pole_response`` checks the margin reading against 51.8° by hand.

Noise
-----

The bench also runs .noise in the same loop and prints the input-referred density at 1 kHz and its rms over 0.3 to 3.4 kHz. At fast_hot these are 164 nV/√Hz and 8.2 uVrms on the extracted cell (table above). Flicker noise dominates the band. The ngspice noise summary of the schematic at fast_hot (``noise v(out) Vcm dec 10 300 3400 1`` on the bench's loop, run once outside CI) gives the sinks 47 % of the in-band output noise power, the input pair 44 % and the mirror 9 %. Longer sinks and a larger input pair are the levers when the filter's noise budget is set.

Simulation cost
---------------

For the CI time budget, ``benches/sc_integrator.py`` runs the OTA in a damped switched-capacitor integrator (1 pF sampling, 4 pF integrating, 0.5 pF damping, transmission-gate switches, 32 kHz clock, a 0.3 V sine of 1 kHz at the input) for 20 and for 120 clock periods, and takes the CPU time per period from the difference, so the operating point and start-up are left out. Every capacitor node starts at VCM through .ic. Without it all switches are open at t = 0, and the operating point falls back to a transient one that depends on the tolerances under test and leaves an offset that takes about 100 periods to decay.

The cost only means something at a known accuracy. The bench therefore runs the 120 periods once more at a tight reference setting (reltol 1e-6, maxstep 20 ns) and reads OUT 10 ns before the end of every integrating phase. The phase-end error is the largest difference from the reference after the first five periods. It is also given as a percentage of the step, the largest change of the reference's phase-end output from one period to the next (63.2 mV in this deck). At the bench's default setting (reltol 1e-3, which is the ngspice default, maxstep 200 ns, tstep 50 ns) the phase-end output is about 0.4 mV off, because the current that Newton leaves unconverged ends up as charge on the integrating node. The bench's accurate setting (reltol 1e-5, maxstep 750 ns, tstep 50 ns) keeps the error under 0.01 % of the step for 1.8 times the CPU time. All figures are from one core at tt. The schematic is rendered from the sizing, and the extracted netlist comes from ``signoff extract signoff/hoybq.toml hoybq_ota``.

.. list-table::
   :header-rows: 1

   * - OTA netlist
     - PSP instances
     - setting
     - CPU per period (ms)
     - phase-end error (uV)
     - error (% of step)
   * - schematic
     - 19 + 16 in switches
     - accurate
     - 128
     - 4.0
     - 0.0064
   * - extracted (Magic, capacitance only)
     - 78 + 16 in switches
     - accurate
     - 356
     - 3.0
     - 0.0047
   * - schematic
     - 19 + 16 in switches
     - default
     - 72
     - 406
     - 0.64
   * - extracted (Magic, capacitance only)
     - 78 + 16 in switches
     - default
     - 200
     - 340
     - 0.54

The rows come from ``benches/sc_integrator.py --setting accurate`` and ``--setting default``, with ``--netlist build/extracted/hoybq_ota.spice`` for the extracted cell. The search for the accurate setting ran on the schematic with ``benches/sc_integrator.py --reltol R --maxstep S`` (tstep 50 ns):

.. list-table::
   :header-rows: 1

   * - reltol
     - maxstep
     - CPU per period (ms)
     - phase-end error (uV)
     - error (% of step)
   * - 1e-3
     - 200 ns
     - 72
     - 406
     - 0.64
   * - 2e-5
     - 500 ns
     - 115
     - 12.9
     - 0.020
   * - 1e-5
     - 1 us
     - 129
     - 6.6
     - 0.0105
   * - 1e-5
     - 750 ns
     - 128
     - 4.0
     - 0.0064
   * - 1e-5
     - 500 ns
     - 133
     - 2.9
     - 0.0046
   * - 5e-6
     - 1 us
     - 150
     - 2.4
     - 0.0039

Note that reltol 1e-5 with maxstep 1 us lands just above 0.01 %, while 750 ns costs no more and stays well under it. Repeated runs of the same setting gave CPU times within 1 % of each other. The reference itself is good to about 1.6 uV, the difference that a still tighter run (``benches/sc_integrator.py --reltol 1e-7 --maxstep 10e-9 --tstep 10e-9``, 1.27 s per period) shows against it.

Magic extracts every finger as a device of its own, so the extracted unit has 78 PSP instances instead of 19, and one period costs 2.8 times as much. With 16 to 21 units in the filter, a tones run of 420 periods would take far longer than the 3 CPU-minutes that the plan's CI budget assumes, so the bench lengths and the finger counts must be set against this measurement before the filter benches land.
