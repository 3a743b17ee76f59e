Design review
=============

The plan of the LO was read against the specification before any circuit was drawn, and again later by a second reading. Each finding below is a failing case worked through the plan, with its severity, the fix that the design carries (or the reason for none), and the run that covers it. The block runs (core_dc, core_step, steer_op, ladder_dc, comp_delay, comp_push, reg_line and latch_drive) are the benches of ``benches/review/``, run by ``make review`` at tt, slow and fast; the figures below come from one such run on the schematic, at the same circuits as the README's results. A row marked open is listed in ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pushing. With five CMOS stages on the bare supply, each threshold's delay moves 90 ps at tt and 160 ps at slow over 1.08 to 1.32 V. Each delay counts twice a period, and the sum of all terms reached 1.75 %/V against 1 %/V.
     - high
     - The loop's CMOS stages run on vloop, 0.9 V regulated from VREF in lo_reg. Budgets: 25 ps a threshold for delay, 0.05 % for current, 0.3 fC for injection, 0.3 mV for both trip points.
     - push row: 0.55, 0.19 and 1.84 %/V at tt, slow and fast, missed at fast (open, see the design note Pushing at fast). comp_push: delay to chgb and chg moves 13.9 and 7.2 ps at tt, 14.6 and 4.8 ps at slow, 14.7 and 8.7 ps at fast. stab row: 78.9 to 92.3°
   * - Device count. A segmented array with a matched base grid and a ring of dummy units gives 410 to 530 MOS in the core, and the rows and faults then need 340 to 630 CPU-minutes.
     - high
     - Base and reference are a few wide devices, the dummy ring forms no transistor, at most 200 MOS in all. Transients start from ``.ic``, duty runs over 5 periods and the FFT over 4 µs.
     - trim bench: 199 MOS. CI time in the README
   * - Ripple. The 2 MHz line itself is 3.9 dB above the sidebands at f0 ± 2 MHz, so a bare rail gives −37.7 dBc and the first budget of 12 mV on the buffer rail left under 2 dB.
     - medium
     - The buffer rail is RC-filtered to 6 mV of ripple (RC ≥ 255 ns) with at most 100 mV of DC drop, and the ripple bench searches every line but the carrier and its harmonics.
     - supply_ripple row: −50.7 dBc at tt, at f0 + 2 MHz. ``tests/test_lo_measure.py`` checks the search on known AM, FM and supply lines
   * - Headroom. The overshoot at slow and code 1023 is I·td/C = 37 mV, not 20 mV, so the ramp top reaches 0.837 V and the charge source keeps only 0.243 V at 1.08 V.
     - medium
     - Overshoot budgeted as I_max·td/C plus half the hysteresis (≤ 40 mV), td at slow ≤ 2 ns, headroom of 0.24 V at the top and 0.26 V at the bottom.
     - trim_high at slow: 11.16 MHz. core_dc at slow keeps 98.7 % of the charge current at a ramp of 0.84 V and 99.4 % of the discharge current at 0.26 V; the charge side misses 99 % narrowly (open with pushing)
   * - Phase noise. A trip error moves the turn-around and lengthens the next ramp too, so σT = 2·√2·σv/S rather than √2·σv/S; at 1 mV the estimate is −61.9 dBc/Hz.
     - low
     - Comparator noise ≤ 0.5 mV rms and the factor of 2 in the estimate.
     - noise bench (estimate): −67.1, −68.3 and −65.3 dBc/Hz; σv of lo_comp_high is 554 to 788 µV, above 0.5 mV
   * - Comparator outputs on vloop. lo_comp_high's first stage swings only from vdd down to vdd − Vsg (0.65 V at the lowest), and lo_comp_low's high level is about 0.40 V at fast. The vloop inverter never switches and the loop does not oscillate.
     - critical
     - Each comparator has an output stage that mirrors both load currents into one full-swing node whose active edge rises from ground. It runs on vloop in lo_comp_low and on vdd in lo_comp_high.
     - lo_typical: 9.67 MHz. lo_every_corner: 8.93 to 10.36 MHz. comp_push: 1.57 and 1.62 ns to chgb and chg at tt, 1.93 and 2.37 ns at slow
   * - Ramp current against supply. The array drains and the sum mirror output follow vdd; with plain devices they move the period by 283 ps over 1.08 to 1.32 V (1.18 %/V).
     - high
     - Every node that follows vdd is cascoded, each term within 0.017 % (Rout·I ≥ 1.4 kV).
     - core_dc: charge and discharge currents move 0.013 and 0.006 % at tt, 0.001 and 0.014 % at slow, 0.040 and 0.010 % at fast over 1.08 to 1.32 V, at a ramp of 0.55 V
   * - PMOS pair at VL = 0.3 V, slow, 1.08 V. With a Vsg of 0.68 V the tail keeps only 0.1 V and leaves saturation, so trip point and delay follow vdd.
     - high
     - The pair works in weak inversion, Vsg ≤ 0.58 V at slow, so the tail keeps 0.2 V.
     - comp_delay at slow: lo_comp_low's delay is 1.71 ns and moves 5.8 ps, its trip point moves 0.049 mV
   * - Device count of the array. One cascode and one switch for each unit, a 15-unit fine array and a ring of dummy units give about 350 extracted MOS.
     - high
     - The units of a bit share one cascode and one switch, and the fine bits are four single devices mirrored from one diode.
     - trim bench: 199 MOS for the whole LO
   * - Steering at the bottom of the ramp, slow. An NMOS switch in series with the ramp at 0.26 V, driven to 0.9 V, has Vgs 0.64 V against a threshold near 0.65 V at −40 °C and starves the discharge source.
     - high
     - The NMOS steering pair sits below the discharge cascodes at about 0.12 V, each side with its own cascode.
     - steer_op at slow: PMOS on 0.115 V and off −0.540 V, NMOS on 0.178 V and off −0.722 V
   * - Latch polarity. The output stage rises at a trip, so one inverter after it falls at a trip. A NOR latch then sees S = R = 1 at mid-ramp and never oscillates.
     - critical
     - A second inverter on vloop follows each comparator, so S and R sit low and rise at a trip.
     - lo_typical and startup rows (2.60, 4.71 and 3.78 µs). comp_push: S and R below 0.1 mV at mid-ramp at every corner
   * - Fine bits. The extra coarse unit is a sink and can't feed an NMOS fine diode, so bits 0 to 3 carry nothing and the trim moves in 16-LSB steps of about 70 kHz.
     - high
     - The extra unit feeds the NMOS fine diode through a 1:1 PMOS mirror.
     - core_dc: the step from code 15 to 16 is +37.6, +58 and +12.3 nA at tt, slow and fast (1 to 4.5 LSB, positive)
   * - The ring of dummy units was left out of the device count, about 40 more MOS.
     - medium
     - The dummy ring is poly over field beside diffusion that no gate crosses, so it forms no transistor.
     - MOS count from the extracted core, once it is drawn (open)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Calibration targets. Sixty targets across 1.16 MHz lie 19.7 kHz apart. A mismatch sample whose major carry leaves a 24 kHz gap between two codes has one bench target inside the gap, which settles within 9.5 kHz, while a channel at the gap's middle misses 10 kHz.
     - high
     - The cal bench must take, for each corner and sample, every code frequency from the model and add targets at the middle of the widest in-band gaps and at both band edges.
     - residual row (open: the model and the cal bench are not built)
   * - Trim range and mismatch. With ±15 % over corners, a current ratio of 1.65 and 8 ns of loop delay, centring the range leaves about 2 % at each end, and a 10 mV comparator offset moves the swing by 2 %.
     - high
     - The array full scale is raised to about 0.8 of the base current. The coarse unit's σ is to be tightened to about 0.3 % before the array is drawn.
     - trim rows: 6.59 to 7.33 MHz at code 0 and 11.16 to 13.26 MHz at code 1023 over the corners; full scale 0.77 to 0.89 of the base (core_dc). Trim under mismatch and the tighter unit σ are open
   * - First calibration window. Nothing makes start wait for the LO. A start 1 µs into power-up with the LO running from 10 µs loses 48 cycles of the first window, keeps bit 9 wrongly, and ends 50 kHz off with done set.
     - high
     - lo_cal must wait for LO edges after start and then a settling time longer than the analog start-up before its first window. Its bench gets a case whose LO starts 10 µs late.
     - logic rows (open: lo_cal is not built)
   * - lo_comp_high's output on vloop. A load on vdd that is diode-limited never falls below 0.8 V at 1.32 V. A full-swing load falls 0.24 V further at 1.32 V than at 1.08 V, 144 ps at 50 µA into 30 fF, more than the whole pushing budget because it counts twice.
     - high
     - The PMOS load currents are mirrored into a node referred to ground that drives the first vloop inverter, so its active edge does not depend on vdd; the comparator has both vdd and vloop ports.
     - comp_delay: lo_comp_high's delay moves 11.3, 13.7 and 13.8 ps at tt, slow and fast; its static trip point moves 0.33 to 0.73 mV, which that delay already contains (design note on the trip point)
