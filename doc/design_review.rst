Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the specification and the plan, and
reported faults that they could show with a failing case. The table keeps each finding, the fix that went into the
plan, and the bench or run that now covers it. Figures from these runs are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The integrator's amplifier cannot carry the feedback current. On the open input each cycle with Q high
       pushes Iref less the pedestal (13.9 uA at tt, 15.8 uA at ff) into the amplifier's output for 200 ns, more
       than a class-A folded cascode on a 32 uA budget delivers, and its constant-gm bias sags at ss and -20 C.
     - serious
     - Class-AB output stage biased from IB_INT, a copy of Iref that tracks Rref. Sinks at least 21 uA and
       sources at least 14 uA at every corner on at most 30 uA of quiescent current.
     - Bench ``channel_open`` prints ``sum_dev_mv``, the largest SUM excursion from VCM at the end of a cycle on
       the open input, and ``channel`` prints it at 20 kOhm. The integrator step bench ``integ_step`` prints it
       for a forced step of the corner's Iref.
   * - The dumped reference current has nowhere to go. VCM comes from a 1 uA divider of about 450 kOhm, and up to
       13.9 uA of dump current would drag it, SUM and the comparator threshold by volts.
     - serious
     - armos_fbsw keeps a dump node of its own. The plan held it with a flipped voltage follower. What was built
       is a clocked regulator: an NMOS pair compares the dump node with VCM while the dump switch is closed and
       drives a shunt NMOS that sinks the dumped current, and between dump phases the amplifier's tail is off and
       the shunt gate is held on a 2 pF RC hold network. VCM drives gates only.
     - Benches ``channel`` and ``channel_open`` print ``vcm_dev_mv`` (peak-to-peak VCM over the count) and
       ``dump_dev_mv`` (largest dump-node distance from VCM), at every corner.
   * - The wake-up row measured from the EN pin reads about 845 us, because the sequence converts the open input
       and Rext before it selects the sensor.
     - serious
     - The row is the analog wake-up, from the ENA edge with SEL_SNS held. Channel changes inside the sequence
       have their own budget: settled to 0.05% within SETTLE = 12.8 us.
     - Bench ``wakeup`` (row wakeup_us) at every corner. Bench ``chsel_change`` prints the channel-change
       settling time.
   * - The wake-up budget left out slewing of the drive amplifier. A deselected cascode gate starts at 0 V and
       must rise about 0.75 V, which a plain Miller stage does at 0.1 to 0.5 V/us at ss and -20 C.
     - serious
     - Slew of at least 0.5 V/us at ss and -20 C. The budget is bias 1.5 us, slew 1.5 us, linear settling 3 us
       and a margin of 2 us.
     - Bench ``wakeup`` prints ``t_slew_us`` and ``t_settle_us`` apart, at every corner.
   * - CI's wall time is set by the sequence run alone, which the plan's own figures put at 35 to 42 minutes.
     - serious
     - Time 100 cycles of the real channel first and keep the sequence under 25 minutes with lean netlists and
       only the measured nodes saved. Otherwise split it at the integrator resets.
     - The time of 100 channel cycles and of each bench of a sign-off run is recorded in the README.
   * - Power-up with EN already high leaves the logic unreset, so READY can sit high over garbage counts.
     - minor
     - EN low is the logic's reset and must be held for two clocks after VDDD is valid. A sequence starts only
       on a synchronised rising edge of EN, which clears READY and the counts. The logic also holds power-up with
       EN high: its state is a 16-bit token that EN low loads with ARM, a start needs ARM and READY needs DONE,
       so a random power-up state misbehaves only if it matches a code (2^-16 for each code, with unbiased bits).
     - Bench ``logic`` (row logic_failures): EN high from time zero over eight fixed seeds of random initial
       state in Verilator, where READY must stay low and no sequence may start until an EN edge.
   * - The gain-error budget had no margin at ff with an Iref/128 pedestal.
     - minor
     - Pedestal of Iref/256. The budget is taken as mean plus 3 sigma, about 3.6%.
     - Row gain_error_mismatch_pct at every corner.
   * - The reference margin is worst at high resistors and 85 C, outside the locked corners (Iref of 11.9 uA).
     - minor
     - The budget states 11.9 uA there. The crossing runs include high resistors at 85 C.
     - Channel bench at that crossing, run outside CI.
   * - The integrator's swing was exceeded at ff with the low capacitor corner.
     - minor
     - Cint = 9 pF, output range VCM - 0.45 V to VCM + 0.3 V at 1.62 V.
     - Bench ``integ_step`` and ``channel_open`` at ff.
   * - Leakage of the off cascodes does not cancel in the calibration, because N0 sees two off channels and the
       other counts one.
     - minor
     - At most 4 nA for each deselected cascode at ff and 85 C.
     - Bench ``channel`` prints ``rext_leak_na``, the current into the deselected REXT pad.

Review of the first landing
---------------------------

The landed channel was read cell by cell and run from fresh clones, at four crossings, and as a whole sequence with
its clock, selects and Q saved. These findings were fixed or are still open as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Run that shows it closed
   * - The 2048-cycle sequence gave NSNS = 1467 at 20 kOhm where the channel alone counts 1474. The band of the
       clock's adc_bridge passed each edge through the unknown state, Icarus took 0 to X and X to 1 as two rising
       edges, and armos_seq stepped twice a period.
     - serious
     - CLK has its own bridge with one threshold. The sequence benches print the clock periods of each conversion
       and the ones of Q at its falling edges beside the logic's counts.
     - Rows sequence_periods, sequence_count_match, sequence256_periods and sequence256_count_match, and
       function_tt, in CI. The 2048-cycle sequence at tt gave 2048 periods a conversion, 8, 595 and 1474
       counts equal to the waveform's, and R within 0.10 %.
   * - The dump regulator's hold node ROUT sees about 25 fF behind 40 kOhm, so 1 fF of extracted coupling from
       QB, GSHUNT or GDUMP kicks it by about 80 mV.
     - serious
     - A 0.3 pF MIM on ROUT itself, and a VSSA wall in the drawn armos_fbsw between ROUT and the switching
       gates (0.36 fF from GSHUNT, 0.005 fF from QB left in the extraction).
     - Row fbsw_charge_fc on the extracted cell at three corners in the core configuration; channel_open's
       dump_dev_mv on the extraction. The dump node row itself stays open.
   * - The design-review table described a flipped voltage follower on the dump node, which was not built.
     - minor
     - The table now describes the clocked regulator.
     - Reading.
   * - Benches named the kit's install folder literally.
     - minor
     - The kit's standard cells come through signoff's ``[spice] include`` from PDK_ROOT, and no signoff bench
       holds a ``.lib`` line.
     - Every bench in CI.
   * - comp_speed found no decision at ff.
     - minor
     - The bench, not the cell. With 0.1 ns steps ngspice crossed the StrongARM's regeneration in two accepted
       steps, so the decision followed the latch's state and the ramp search was fooled. comp_speed now bisects on
       a static input after a decision of the opposite sign, with 20 ps steps. The cell is unchanged.
     - comp_speed at three corners over ten mismatch samples: decision at 1 mV in 1.68 ns at tt, 2.74 ns at
       ss and 1.21 ns at ff at worst, offset sigma 6.4 to 6.8 mV, no hysteresis above 0.08 mV (schematic,
       comparator failure notes).
   * - The selects are decoded from the state, so a channel change from 1 to 2 can glitch SEL_OPEN.
     - minor
     - ENA, INT_RST and the selects come straight from flip-flops loaded from the next state, with the same
       timing against CLK.
     - Bench ``logic`` checks the order, length and exclusivity of the selects twice a cycle. Bench
       ``sequence256`` at tt gave N0, NEXT and NSNS of 2, 75 and 184 before and after the change.
   * - Two fresh-clone CI runs passed the sequence bench's 40-minute limit. With the logic at the real clock the
       sequence ran with trtol cut to 1 by ngspice for the XSPICE devices.
     - serious
     - ``.options xtrtol=7`` restores the default of every other bench (doc/failures_sequence.md). The
       sequence's limit is 60 minutes, and CI's total CPU time is printed at the end of every run.
     - CI on a fresh clone, times in the README.

Review of the drawn channel: bad pads and out-of-range sensors
--------------------------------------------------------------

The fully drawn channel was read for faults at limits, errors and mode changes, with short channel benches at tt
and 256-cycle counts of out-of-range sensors at the three corners. The plan's fix, a section on bad pads, was then
reviewed by reading and arithmetic before any design work. Findings 23 to 25 come from the first review and 26 to
30 from the second. Figures are from extracted cells unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A shorted pad during its own SETTLE. The integrator, in unity gain through its reset switch, sources
       whatever the cascode pulls, so VDDA averaged 406 uA over 1 us at tt, 283 uA at ss and 530 uA at ff, with
       peaks up to 1.01 mA (benches ``pad_short_sns`` and ``pad_short_ext`` on the cells before the fix).
     - serious
     - While INT_RST is high the integrator's output PMOS takes its current through a copy of the PMOS bias unit
       at 1.25 Iref, and a bypass switch gives back the full drive for the count. The same benches now give
       92.2, 80.2 and 107.6 uA, peaks 430, 280 and 608 uA (integrator failure notes).
     - Rows pad_short_sns_ua and pad_short_ext_ua (at most 110 uA over every 1 us, every corner), and the
       planted fault integ_limit_bypass_on_reset_bar (413 uA at ff when the bypass follows reset_bar).
   * - A shorted REXT pad gives NEXT = K − 1, and the host then reads sensors of 20 to about 29 kOhm as valid
       values of 69 to 100 kOhm. A REXT bridged to SNS reads 49.9 kOhm for every sensor.
     - serious
     - A validity window on NEXT − N0 and an over-range flag for each conversion, both in the datasheet's host
       rules.
     - The bad-input table in the datasheet, from channel runs at three corners (doc/bad_inputs.md), and the
       host rules' tests in tests/test_measure.py and tests/test_model.py.
   * - Out-of-range codes are undefined. A short reads K − 1, not K, and an open sensor or a missing REXT gives a
       difference of 0 ± 1, so the host's formula returned an undefined or negative R.
     - minor
     - Three conditions, each with its count window: below range, open or above range, and invalid calibration.
       host_resistance in benches/measure.py and calibrated_resistance in the model name the condition and never
       return a negative or infinite R.
     - tests/test_measure.py, tests/test_model.py and tests/test_host_rules.py, which compares the two
       implementations on every boundary at K = 256 and 2048.
   * - A calibration window of 500 to 675 counts rejects healthy parts at the crossings.
     - serious
     - The window comes from the whole Iref range at the crossings (11.76 to 16.89 uA), 3 sigma of mismatch and
       ±2 counts, rounded outward: 461 to 733 at K = 2048 and 55 to 94 at K = 256. The datasheet says which
       REXT–SNS bridges it lets through.
     - The host rules' tests, and the bad-input table.
   * - With an always-on source limit a shorted sensor reads K − 3, which a flag at "within two of K" misses.
     - serious
     - The flag is set at a count of at least 0.95·K. The limit built here acts only while INT_RST is high, so
       a short still reads K − 1 (255 of 256 at every corner), and the flag catches either.
     - Bench ``logic`` at CYCLES of 39, 256 and 2048 (counts one under the threshold, at it, at CYCLES and at
       0 in each channel), and bench ``sequence256_short`` with row short_sensor_flag: N0 1, NEXT 74, NSNS 255
       with OVRSNS set and READY high at tt.
   * - In the second-order mode a healthy part in SETTLE already draws close to 110 uA.
     - serious
     - The shorted-pad bound is stated per mode. The first-order rows hold 110 uA. The second-order mode is not
       built yet, and its bound is set when it is.
     - Rows pad_short_sns_ua and pad_short_ext_ua in first order. The second-order mode is later work, not built.
   * - In the second-order mode a flag taken from the reported count fires on every conversion and misses the
       overload band.
     - serious
     - The flag comes from the count of ones, which armos_seq keeps apart from the reported count. The
       second-order threshold of 0.72·K comes with that mode.
     - Bench ``logic`` in first order. The second-order mode is later work, not built.
   * - A clamp on the drive amplifier's output cannot both pass 10 uA at 0.2 V and bound a short, because the
       cascode is in weak inversion.
     - serious
     - The limit acts on the integrator's current, not on the cascode's gate.
     - Rows pad_short_sns_ua and pad_short_ext_ua, and row sum_reset_mv, which shows SUM within 10 mV of VCM at
       the end of SETTLE with 20 kOhm at every corner (the limit out of the way).
