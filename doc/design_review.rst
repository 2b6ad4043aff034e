Design review
=============

The plan was reviewed twice before and during the first cut, by reading it against the specification and working
concrete cases by hand. The findings below are the ones that held. Each names the case that fails, how bad it is,
what was changed, and the test, bench or row that covers it. Where the part that covers a finding is not built yet,
the row that will cover it is named and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Icp 20 uA, R 15 kOhm, C1 7 pF, C2 0.3 pF and Kvco/f 0.65 /V cross over at 7.4 MHz, but with the PFD's
       half-period sampling delay the closed-loop -3 dB point is 12.2 MHz, above the limit before any error.
     - High
     - Bandwidth is taken as the closed-loop -3 dB point with the delay. The loop is centred at 10.2 MHz
       (Kvco/f 0.9 /V, Icp 15 uA, R 12 kOhm, C1 11 pF, C2 0.44 pF) and the calibrated gain must stay within +-12%.
     - Row ``bandwidth`` (``model`` bench) and a unit test of the bandwidth calculation on a loop with a
       closed-form answer.
   * - R2
     - A pump current of VDD/R reaches 26.3 uA at ff (R -20%, 0.735 V), 31% above design, against +-25% in the
       slope row.
     - High
     - The pump reference comes from the constant-gm bias in weak inversion (current follows T/R). Calibration
       measures the whole product Icp*R*Kvco/f.
     - Row ``pfdcp_slope`` at every corner (``pfdcp`` bench), and the crossing runs of ``make crossings``
       (commit 3d3d479), which the datasheet records: the pump current at the default code stays within -0.6%
       to +7.1% of design and the slope error at 15.2% or less.
   * - R3
     - With the reset overlap fully cancelled, pulses under about 10 ps never open the pump's source switch, so
       the transfer is flat near zero and the loop has no gain at lock.
     - High
     - The PFD's matching path is shorter than its reset path by a designed skew, so UP and DN always carry equal
       minimum pulses. The skew is never negative and the XOR arcs are symmetric.
     - Rows ``pfdcp_monotonic`` and ``pfdcp_slope``, with the ``pfdcp`` sweep stepping 1 ps within +-30 ps.
   * - R4
     - 20% tuning per band, a 10% top step and 5% drift need 160 mV from the 0.35 V search point against 150 mV
       available, and a VDD-ratioed tap sits at 0.3325 V at ss.
     - High
     - At least 27% tuning per band, graded band cells with steps of at most 7%, preset taps from a
       supply-independent reference, and a band check at 0.2 and 0.5 V.
     - Rows ``band_hold`` (``hold`` bench), ``band_overlap`` (``ring`` bench); ``ramp_window`` and ``ramp_lock``
       (``model`` bench).
   * - R5
     - A chord-measured Kvco/f on a curved starved ring is 1.44 times the local gain at 0.275 V and 0.54 times at
       0.47 V, so the trimmed loop spans 5.4 to 15.6 MHz.
     - High
     - A linearised V-I converter (fixed current plus gm times vctrl), and a gain calibration taken around the
       expected lock point.
     - The ``ring`` bench's printed local-gain spread (``kvco_spread_pct``, from the whole curves of bands 0 and
       15); row ``bandwidth`` at each N's lock point (model).
   * - R6
     - During the preset from 0 V the sticky ``below`` flag latches, and lock needed both flags clear, so the
       sequencer waits forever after every cold start. Ratioed trip points also miss 0.2 and 0.5 V at the corners.
     - High
     - Lock is qualified on counts only. Window flags are live levels plus sticky copies, cleared when the loop
       closes. Thresholds come from the supply-independent reference.
     - Row ``window_trip`` (``win`` bench); the logic bench's cold starts from 0 V (``cold_n19_fb_*`` cases).
   * - R7
     - The band search accepts a target 8.5% above the fastest band's centre where that band reaches only 7.5%.
       The loop settles at 0.52 V, lock never comes and no flag is raised.
     - High
     - The band check at 0.2 and 0.5 V decides reachability with a drift guard, and every wait ends in a failure
       flag with the pump off after a count limit.
     - Rows ``logic_unreachable`` and ``logic_bench`` (``unreachable_n19_slow_ring`` and the ``edge_*`` cases).
   * - R8
     - Two 64-cycle windows at P = 3 give about 25 counts of difference with +-2 counts of error, +-8% where 4%
       was budgeted.
     - Medium
     - 128-cycle windows on the prescaler count with the pump held on through R, about +-3%.
     - Row ``bandwidth`` and the logic bench's lock cases, which check the trim code and GAIN register against
       the gain that the bench measures from the model.
   * - R9
     - One microsecond of the whole transistor loop costs about 32 minutes, and ten transistor cycles end before
       the step response peaks.
     - Medium
     - CI uses the two-run form at every corner: a settling run with a fitted oscillator and divider, then ten
       reference cycles on transistors started in lock. A 600 ns transistor run per corner serves the model
       comparison. The whole transistor lock at typical is a recorded make target.
     - Rows ``lock_typical``, ``lock``, ``model_phase_step`` and ``model_freq_step`` (``loop`` bench), and the
       CPU times in the README.
   * - R10
     - With the ring fitted only at -40 and 105 C, the model's ramp interpolates linearly and the ramp rows only
       repeat ``band_hold``.
     - Medium
     - The model is fitted at -40, 25 and 105 C at every corner.
     - Rows ``ramp_lock`` and ``ramp_window`` (``model`` bench).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Icp*R follows absolute temperature, since the pump current follows T/R and R is ideal. Trimmed at -40 C and
       warmed to 105 C with band and trim held, the loop gain is 1.62 times its target and the bandwidth about
       18 MHz. Trimmed hot and cooled, it is about 6 MHz. The bandwidth and margin rows trim and measure at one
       temperature, and the ramp rows look only at lock and the control voltage.
     - High
     - The pump reference is a temperature-flat level across a resistor and a switched capacitor (F1), and
       bandwidth and margin are computed at each temperature end with the trim held from the other.
     - Project row ``icpr_drift`` (``pfdcp`` bench); rows ``bandwidth`` and ``phase_margin`` (``model`` bench).
   * - S2
     - At N = 19 with the ring topped out at 4.72 GHz, each 32-cycle window counts 127 or 128 against P*32 = 128,
       so lock is held while the loop slips a reference cycle every 158 cycles.
     - High
     - The lock detector keeps a running sum of the count error per reference cycle across windows, never
       restarted per window, and needs it within two counts to gain and to keep lock.
     - Rule placed in the ``pll_lock_detect`` description; logic bench cases ``slip_never_locks``,
       ``slip_drops_lock`` and ``slip_loop_band7_n19``.
   * - S3
     - During gain calibration the PFD still drives DN. With vint held below the lock voltage and UP forced, the
       ring runs fast, DN is asserted for half the time or more, and the logic reads half the true gain.
     - High
     - ``force_up`` holds UP on and DN off whatever the PFD does, in the pump cell.
     - Row ``force_up`` (``pfdcp`` bench, fb 10% fast with ``force_up`` high, net charge against Icp*Tref).
   * - S4
     - The band plan holds no supply term. Calibrated at 0.735 V and run at 0.665 V, a ring that follows its supply
       moves about 5% and its control voltage leaves the window. The hold rows change temperature only.
     - High
     - The ``hold`` bench also chooses the band at one supply end and checks it at the other, at the corner's
       temperature.
     - Row ``band_hold_supply`` (``hold`` bench).

Review of the first cut
-----------------------

The landed first cut was read from its netlists, the logs of one whole clean-clone run and a few runs outside CI.
Where a finding is not fixed yet its row or project key stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The three CI corners pair temperature with the resistor spread that cancels T/R, so the pump reads 15.0,
       15.0 and 15.5 uA there, but 11.7 uA at tt and -40 C and 19.3 uA at tt and 105 C.
     - High
     - The pump reference is a temperature-flat level across a resistor and a capacitor switched at the
       reference rate. At the default code the pump reads 14.7 to 15.1 uA at the crossings (scratch runs), and
       the pump bench prints the drift of Icp*R between -40 and 105 C.
     - Project row ``icpr_drift`` (at most 5%, ``pfdcp`` bench); row ``bandwidth`` at both temperature ends with
       the trim held (``model`` bench).
   * - F2
     - The ring draws about 0.32 mW, and with a figure of merit of -150 to -155 dBc/Hz it alone gives 4 to 7.5 ps
       rms in this loop against 5 ps.
     - High
     - The noise estimate (``bench/noise.py``) came first. The first cut's ring gave 10.4 ps at tt, nearly all
       from its V-I converter. The converter is 13 times and the stages twice the first cut, with a 0.5 MHz
       low-pass on the fixed-current gates, at 1.9 mW. The ring's share is now 2.5 to 2.8 ps, still a little over
       its allocation.
     - Row ``jitter`` (``model`` bench, through the estimate); ``ring_jitter_share`` in ``signoff/pending``.
   * - F3
     - At ff fb drifts 50 ps earlier a cycle in the transistor cycles, so the planned fb-late half never forms and
       the rise-then-fall check fails although the pump corrects with the right sign.
     - Medium
     - Each cycle's charge into the filter is judged against that cycle's own measured error, and the pump-off
       run that placed the reference edges is dropped. The drift itself came from the start-up fault of F10.
     - Rows ``lock_typical`` and ``lock`` (``loop`` bench).
   * - F4
     - The settling run uses nominal devices, so the spur reads -83 to -105 dBc and holds no pump mismatch.
     - Medium
     - The settling run continues from its end state for 48 cycles with the mismatch of the PFD-pump bench's
       seed 4, and ``spur_dbc`` is the worse of the two runs. At tt the seeded run gave -82.4 dBc against -89.7
       nominal (clean-clone run of commit 9a26e88, schematic).
     - Rows ``ref_spur`` and ``ref_spur_stretch`` (``loop`` bench, seeded settling run).
   * - F5
     - Clean-clone runs took 400 to 600 CPU minutes and 75 to 145 minutes on 8 cores, past the 120 minutes of CI
       on a shared or 2-core machine.
     - High
     - A CPU budget of 240 CPU minutes for the whole run, with a per-bench table in the README.
     - The README's CPU table of the last whole run.
   * - F6
     - A temperature-flat voltage across R gives 12.0 uA at ss with R +20%, and with pulse compression the slope
       error reaches about 31%.
     - High
     - 44% of the reference from a flat level across R and 56% across a switched capacitor, and a 5-bit trim of
       0.68 to 1.78 times the design current with 2.9% steps near code 16.
     - Row ``pfdcp_slope`` at every corner. The trim's range was widened under G1.
   * - F7
     - Cutting only the seeded sweeps and the settling run still leaves about 208 CPU minutes before the model,
       which then runs twice.
     - High
     - Seeded runs step finely only around their zero crossing, the settling run stops a fixed count of cycles
       after its lock test first holds, the pump-off placement run is dropped, and the band is found by
       bisection. The model's own cuts come with the model.
     - The README's CPU table of the last whole run.
   * - F8
     - A running count sum that starts at loop close keeps the pull-in phase, so a quarter to a half of cold
       starts at N = 16 to 19 never lock.
     - High
     - ``pll_lock_detect`` zeroes its sum at the start of each run of good windows and never restarts it once
       locked.
     - The logic bench's cold starts from 0 V at six fb phases and its slip cases (``slip_loop_band7_n19``,
       ``slip_never_locks``, ``slip_drops_lock``), row ``logic_bench``.
   * - F9
     - With vint held by the preset switch the calibration step is Icp*(R + Rswitch), 11.6% high, and
       ``preset_en`` also shorts vctrl.
     - High
     - The tap buffer senses vint, so its switch lies inside its feedback, and the vctrl switch has its own
       enable, ``vctrl_en``, which calibration keeps low.
     - Project row ``calibration_step`` (the ``cal`` bench: the force_up step on vctrl against Icp*R within 3%).
   * - F10
     - The ring runs 1.2% faster at ff (about 2% at tt) once the pump and PFD run, against a pump-off run at the
       same vint.
     - Medium
     - No circuit path. Under uic the FinFETs' internal nodes start at 0 V whatever the .ic says, which threw
       the bias's vp 17 mV high at ff, and the pump-off run measured the ring during the recovery. With the
       pump on or off the bias nodes agree within 10 uV and the ring within 0.01%. The loop bench now clamps
       its start state for the first nanosecond. The ring in the core then runs 0.1 to 0.6% fast of its fit
       (clean-clone run of commit f13e2b4), from the core's loads, and the transistor cycles place their
       reference from the ring's own frequency in the same run.
     - Rows ``lock_typical`` and ``lock`` (transistor cycles without drift), the clamp tests of the loop bench.

Review of the corners, model and logic
--------------------------------------

The design with its corners, model and logic was read from its netlists, model, logic and the logs of one
clean-clone run, with short runs outside CI at points that CI never runs. G1 to G4 were worked by hand from that
reading, and G5 to G8 come from the landed notes and pending list and from the runs named in each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The pump's trim reached only 0.65 to 1.78 of the design current, and calibration failed with the pump off
       when the needed code fell outside it. At ff with R and C at +20% the needed code lies below 0, because
       Icp*R there is 1.56 times its value with R and C at -20%.
     - High
     - The pump's trim is two segments that meet at code 16: (12 + k)/28 below it by fins added on the trim
       mirror's output side, and 28/(44 - k) above it by fins taken off its diode side, 0.45 to 2.08 of the
       design current at tt. A gain beyond the range saturates at code 0 or 31 with the TRIM_SAT flag and the
       loop still closes, and calibration fails only on a count step of zero or less.
     - Logic bench cases ``saturate_low``, ``saturate_high`` and the lock cases of the fitted and hand-written
       sets at ff with R and C at +20% and ss with R and C at -20%, each with its trimmed bandwidth held to
       8 to 12 MHz; the model bench at those two crossings (``model_ff_rc_high``, ``model_ss_rc_low`` in
       ``signoff/pending``).
   * - G2
     - The bandwidth was judged with the trim held across temperature only. The ring's Kvco/f at the lock point
       moves 1.42 times between -40 C at 0.735 V and 105 C at 0.665 V, so a loop trimmed at one end leaves
       8 to 12 MHz at the other.
     - High
     - The model bench judges bandwidth and margin with the band and trim held from each of the four ends of
       temperature and supply, run at each of the four. The ring's gain is still the term that moves. Three
       attempts on the ring held its Kvco/f within 1.06 over the four ends, but moved band 15 at ff into the low
       bend of its curve, which failed the bandwidth row there (``doc/failures.md``, Oscillator).
     - Project rows ``bandwidth_held`` and ``phase_margin_held`` (``model`` bench), in ``signoff/pending`` with
       their figures.
   * - G3
     - The model's step rows compare it with a settling run whose ring and divider come from the same fit, so
       a wrong ring gain in the fit moves both responses together.
     - Medium
     - The loop bench reruns the ten transistor cycles (ring and divider on transistors) on the model from the
       same ring frequency, filter state and reference edges, and ``make model-full`` sets the whole-transistor
       lock at tt against the model (5.9% on the step rows' metric, commit 55ee6d3).
     - Project row ``model_ring_comparison`` (``loop`` bench). The ten cycles now start the core's bias, pump,
       preset, comparators and filter from their clocked state at the lock voltage, with the bias clock on ref
       until fb's first edge. ``signoff sim`` runs of commits 87a0a27 (tt) and 1aba9bd (ss, ff) read 10.8% at tt,
       41.2% at ss and 2.8% at ff, so the row stands in ``signoff/pending`` for ss, where the cause is only partly
       placed.
   * - G4
     - The pump reference's amplifier has about 10 degrees of loop margin, so the reference rings for tens of
       reference cycles and the pump's noise peaks near 30 MHz.
     - Medium
     - Rz (300 kOhm) and Cz (1 pF) in series from the amplifier's output to ground put a zero near 0.5 MHz.
       The loop crosses over at 5 to 21 MHz with 67 to 85 degrees at the corners and 66.7 degrees or more at
       six crossings, the 30 MHz noise peak is gone and the loop bench's state run is 24 cycles.
     - Project row ``pump_reference_margin`` (``bias`` bench, ac run of the averaged copy); the jitter row's
       pump share (0.36 to 0.44 ps in ``bench/noise.py`` runs of commit f814f9e).
   * - G5
     - The ring's fixed-current gates take vbn through a 0.32 us low-pass, while the band search starts 0.26 us
       after the bias, so a cold start can pick a band for a ring that is still speeding up.
     - High
     - A ``bias_fast`` pin closes a switch across the ring's filter resistor from reset through the BIAS wait,
       which is 96 cycles. The filter is 2 pF behind 2.56 MOhm, so the bypass charges it through the bias's own
       vbn diode within the wait. The model carries the filter's settling and the pin.
     - Project row ``ring_bias_start`` (``start`` bench, a cold start of the bias and ring); the logic bench's
       ``slow_start_n19_hand_tt`` case, a listed miss since the band check recounts with the ring settled.
   * - G6
     - The reference's mismatch gives vhi a sigma of about 36 mV over 20 seeds at tt, against the 20 mV that
       the band check's guard and the window thresholds allow.
     - High
     - The core runs at a density ratio of 16 with 75 mV across R1 on 256-fin devices, every PMOS copy has
       100 mV or more of source degeneration, the window level vx comes from its own copy into a resistor and a
       PMOS diode, so vhi is 1.35 times vx in place of 1.93, and the scaling amplifier has a 256-fin NMOS pair.
       Two recorded attempts (``doc/failures.md``, Bias and reference) brought the nominal taps within 19.7 mV at
       all 48 crossings of process, temperature, supply and passive spread, and the seeded figure at tt from
       122.8 to about 36 mV, still above the 20 mV budget.
     - Project rows ``reference_mismatch`` (``bias`` bench, operating points of 24 fixed seeds) and
       ``window_trip_mismatch`` (``win`` bench, DC sweeps of the same seeds), both in ``signoff/pending`` with
       their figures; the bias bench run once at the 48 crossings outside CI.
   * - G7
     - ``calibration_step`` read the step at the 0.35 V tap and code 16, 450 ns after force_up, while the logic
       counts at the 0.275 V tap and code 8 from 24 ns after force_up.
     - Low
     - The ``cal`` bench follows the logic's own tap, code and count windows, which it reads from
       ``rtl/pll_trim.sv``. The preset buffer's switch and output stage were enlarged, because at ss it held
       vint 2.4 mV high under the pump and recovered slowly from the pump's first charge.
     - Project row ``calibration_step`` (``cal`` bench).
   * - G8
     - The benches import each other in a circle through the start-state and fixture helpers of
       ``bench/loop.py``.
     - Low
     - The decks' shared pieces live in ``bench/decks.py``, the fitted loop arithmetic in ``bench/fitted.py``
       and the model comparison in ``bench/compare.py``, below every bench.
     - ``tests/test_bench_imports.py``, which reads the imports of every bench and script.
