Design review findings
======================

The plan was reviewed before design work by reviewers who had only the specification and the plan.
A second round of cases came later from a reading of the plan and the specification. Each finding
below was worked through against the plan's numbers before the plan or the benches were changed,
and no limit was eased. Where a case was met again in simulation, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Frames bench at typical, code 7: the first stage's finite loop gain with R1 as its load, the
       input pair's coupling into the floating VREF1 hold and the strays across Cf cost about 3 %
       of the step against a 2 % limit.
     - high
     - The gain is centred on the designed loss g. Rp/R1 = C1/Cp = 29/14 (g = 3.6 %) and Rz scales
       with them, so both cancellations hold. The bias is a constant-gm beta multiplier on rhigh,
       so gm1 R1 tracks, and the holds are 2 pF.
     - frames bench at every corner; the gain bench prints loss_pct against (Rp/R1)/Cf at the
       corner's own Cf.
   * - Noise and stability benches: with S1, S2 and the holds open, IN and the holds are set by
       leakage, so .noise and .ac linearise a saturated stage.
     - high
     - The plan's noiseless 10 GOhm bench resistors were tried first and were too weak. The input
       pairs draw 40 to 400 pA of gate current, and the off switches leak pA, which would move IN
       and the holds by 0.1 to 2.5 V through 10 GOhm. Noiseless DC servos with a 0.01 Hz low-pass
       now hold VZ at VREF1 and each hold at its tap. Both benches print the levels and fail beyond
       2 mV.
     - operating-point check in the noise and stability benches.
   * - Headroom bench: a constant input current makes dVZ/dt start at twice its settled value, so
       a slope-drop figure read the zero-pole transient, below 1 mV against 450 mV.
     - high
     - vz_linear_mv is the span above VREF1 over which the DC gain of csa_ota with its real loads
       stays within 3 dB of its value at VREF1, from a DC sweep.
     - headroom bench; unit tests of the span on synthetic gain curves in both orders and on short
       or garbled sweeps.
   * - A detector model that adds positive charge drives VZ into its floor and reads 7 mV/fC or
       less; the test array injected the other sign.
     - medium
     - Electrons arrive at IN: the detector sinks current from IN, VZ rises and OUT falls. The test
       plates step from TESTH down to TESTL.
     - gain bench (a rising OUT gives a negative gain, which fails its row); frames bench (a wrong
       sign gives steps of the wrong sign).
   * - Slow corner, code 7 after code 6: OUT recovers with Rp Cp after reset and leaves 3.8 % of the
       previous step in the next baseline.
     - medium
     - During reset R1/4 and Rp/4 are switched across R1 and Rp at the VG end, which keeps the ratio
       and the rest level and recovers five times faster.
     - lag_pct_fs of the frames bench at every corner.
   * - Slow corner: a long narrow de-boost pair could not hold VREF2 = 0.45 V.
     - high
     - VREF1 = 0.28 V and VREF2 = 0.40 V, with the wells of both input pairs on their sources.
     - slow-corner runs of every row; crossing runs of each block before the corners are closed.
   * - ENC at slow and 85 C: the flicker floor and the input capacitance did not fit one pair.
     - medium
     - The plan's 150 um2 per device was tried first. In the channel the shot noise of the pair's
       gate tunnelling current, integrated on Cf from the 1 kHz band edge, outweighed its flicker
       noise, and the bias current's noise reached IN through the tail. The IN device is now
       200/0.3 um, the hold-side device 320/0.75 um (its size also cancels the tail coupling), the
       bias mirrors are filtered inside csa_ota, and the VREF holds are 6 pF. ENC is 261 e- at the
       slow corner at 85 C.
     - noise bench, which prints the ENC of each block and of the largest devices.
   * - CI time: each of 26 trim or test runs searched linearly and ran eight amplitudes.
     - medium
     - Binary trim search on the sign of the residue (three transients and a check), INL from one
       eight-frame transient, the mismatch rows on the short match bench, faults aimed at
       single-analysis rows.
     - the time of each bench in the CI log, recorded in the README.
   * - In every reset S1 makes csa_ota a unity-gain follower, its hardest loop, which the plan sized
       for 45 degrees while pm_csa read only the integrating state.
     - high
     - csa_pm_deg is the smaller of the integrating and reset margins, so pm_csa holds the reset
       loop to 55 degrees too.
     - stability bench, which also prints each state's margin and crossover.
   * - A bias that stays at zero current reaches its own final value at once, so a start-up figure
       against the final value passes a dead die.
     - high
     - The start-up time is taken against the working current of an operating point that must be
       live (over 100 uA of supply current), and the run fails if the current is not within 5 %
       of it at the end.
     - startup bench; unit tests of the band-entry time, including a waveform that never arrives.
   * - TESTH and TESTL had no absolute levels, and 0 and 0.4 V starve the plate drivers at slow and
       cold.
     - medium
     - TESTL = 0.30 V and TESTH = 0.70 V (each within 50 mV) in the port table, used by every
       bench. TESTH - TESTL must not exceed 0.40 V, so that code 7 stays within full scale; a wider
       step fails the test-mode gain at the fast corner. The plate inverters run from these rails.
     - test and frames benches at every corner, at 0.70 and 0.30 V only; no bench drives a wider
       step.
   * - Start-up at the slow corner took 19.8 us against 20 us, a 1 % margin that layout would eat.
     - medium
     - csa_ota's bias filters are six times smaller in capacitance and four times shorter in
       resistance, and the de-boost mirror filter is 320 kOhm. Start-up is at most 7.0 us at the
       corners and 6.7 us at the crossings. The ENC moved by about 1 e-.
     - startup bench at every corner; the crossing runs in the design notes.
   * - At the slow corner the frames bench found its operating point only through ngspice's
       transient fallback: the sequencer's outputs are 0 there, so the holds float.
     - medium
     - The frames bench starts from power-up with no operating point, with reset requested for the
       first 10.6 us; the sweep starts at 10.7 us.
     - frames bench at every corner, whose logs carry no convergence note.
   * - A sweep opened in bias start-up misreads its first frame: the 20 us hold follows only a
       PD fall the released logic sees.
     - medium
     - Release RST_N four cycles before PD falls, or keep TEST_EN low 20 us after power-up.
     - no bench.
   * - The bias current spans 2.6 to 10.2 uA over the corners, while csa_ota was proven from 3.5
       to 7 uA.
     - medium
     - The spread is that of a constant-gm bias on rhigh and is kept, since gm1 R1 must track. The
       ends of the span are the slow and fast corners, where every row is met in the channel.
     - startup bench, which prints the bias current; every row at slow and fast.
   * - csa_ota held about 37,000 um2 of cap_cmim and 16 mm of rhigh in bias filters, more than
       the rest of the channel.
     - low
     - Cut to about 9,800 um2 and 4.5 mm at a cost of about 1 e- of ENC, before drawing.
     - noise bench at slow and 85 C and at typical.
   * - The half-size dummies sat with about 0.9 V across their oxide while the channel integrates,
       which cost about 60 e- of gate shot noise and doubled the idle drift.
     - medium
     - A replica diode holds the dummy gates one Vgs above VREF1. A lower on-level for the
       switches was tried and not kept (design notes).
     - noise bench (the reset_switch share), gain bench (idle drift and pedestal).
   * - With zp_network's resistors as 133 equal units, ngspice found no operating point at fast,
       hot corners (singular matrix in the dangling shunt strings).
     - medium
     - First starting guesses at the reset levels and 1e15 Ohm from each node to ground. With the
       drawn core those failed by chance (next row); every configuration now sets 1e12 Ohm from
       each node with the default pivot tolerance and a relative threshold of 1e-2, and the decks
       set no starting guesses.
     - stability and start-up benches at every corner, whose logs carry no convergence note in the
       CI run of commit 7e8d0a1; crossing runs in the design notes (one crossing still open).
   * - With csa_ota extracted, the reset-state operating point of the stability bench failed at
       typical and fast, and the power bench's transient fallback found a wrong state (268 uW
       against 405).
     - high
     - Open at its cause. The failures move with edits that carry no DC current, and the iterates
       diverge past 1e10 V on the way to a solution that exists. Kept: 1e12 Ohm per node (1 pA/V)
       with the default pivot tolerance, no starting guesses, and options chosen per configuration
       so that each of its runs converges; on perturbed copies at ff, 1.32 V, 85 C no option set
       tried converged in every copy (design notes).
     - every bench at every corner in the CI run of commit 7e8d0a1, whose logs carry no
       convergence note except one match sample (design notes, Open findings).
   * - CI time: Magic writes each transistor finger as a device, 269 in csa_ota for 35, and the
       channel's spec check took 18 minutes on 8 cores.
     - medium
     - make pex merges parallel fingers into one instance (m = finger count) with every parasitic
       capacitor kept, and the configurations name that netlist; the gain moves by 0.02 %.
     - the spec check's time in the sign-off run, recorded in the README.
   * - Large-signal settling (second review): a 40 fC charge at typical overshot its final value
       by 15 %, VG left virtual ground by 108 to 122 mV, OUT's steepest slope followed the bias
       current, and the trim search, which read only the residue at 2 us, could not see the
       pole-zero match.
     - high
     - Most of the overshoot was linear: with zp_network inside csa_ota's loop, VZ has two poles
       near 0.13 and 0.15 us, and R1 C1 sized for Rz Cz left a zero. C1 is now 28 units in place of
       60. deboost_ota slewed on its 8.5 pF Miller capacitor, and now has an 80 uA tail with
       2.8 kOhm of source degeneration, which keeps its gm. The trim search nulls the residue four
       rise times after the hit, where only the tail of the pole-zero mismatch is left (design
       notes, Large-signal settling). ENC, phase margins and power moved as recorded there.
     - overshoot and slew_margin rows of the trim bench at every corner (own rows), with the
       residue at 0.5 us printed beside them; the step-response plot in the datasheet. CI run of commit 74927c6.
   * - Overload (second review): after 80 fC the next frame's 20 fC step read 4 % FS low at
       typical, and at slow the next frame was lost.
     - high
     - deboost_ota's first stage wound the gate of its output sink up to VDDA and left the rail
       1.6 us after reset started, after the shunts had opened. A clamp on that gate (MW1 to MW3)
       stops the wind-up about 30 mV above rest, and a boost held for about 0.2 us (RH, CH, MW4,
       MW5) brings the stage back inside the reset. The ENC moves by 0.11 e-. Two other attempts
       are recorded in the design notes, Overload.
     - overload_recovery row (own row, 400 fC then 20 fC, at every corner). CI run of commit 74927c6.
   * - R10: leaving power-down never re-armed csa_ota's filter bypass, so wake-up would have taken
       75 to 125 us, and a slow supply ramp missed the bypass too.
     - high
     - A bias detector in csa_ota (MBD against the long sink MDS) holds the bypass armed while
       IBIAS carries no current, which every power-up and every PD release meets. PD stops the
       bias block and every branch it feeds. dunlin_seq holds RST high and PLATE, SAMPLE and BUSY
       low while PD is high and for 200 cycles after its synchronised fall, and then opens a new
       sweep. A planted fault leaves the start-up injector closed in power-down.
     - pd_current, pd_wake and startup_slow_ramp rows (own rows), pd_sweep rows from PD raised and
       released in the middle of a sweep, the logic bench's checks around PD, and the fault
       pd_injector_closed caught by pd_current. CI run of commit 74927c6.
   * - R13: the noise plan named the wrong device for the 86 e- term. M1 is csa_ota's hold-side
       input device, whose gate current integrates on the VREF1 hold.
     - low
     - No device was changed for noise. Each term of the breakdown and its floor is in the design
       notes (Noise accounting), as groundwork for the ENC stretch row.
     - noise bench at typical, split by device and noise part from its integrated record. CI run of commit 74927c6.
   * - The power-up seeds of the noise and stability benches were taken in the reset state, where
       the shunt strings of R1 and Rp carry reset levels that they lose once reset ends, and at
       typical with trim code 1 the noise bench then found no operating point.
     - high
     - For the integrating state the power-up releases reset and runs 5 us on before its levels
       seed the operating point, and the stability bench seeds each state by its own run. The
       crossing ff, 1.32 V, 85 C with wcs passives converges this way (design notes, Crossings).
     - noise and stability benches at every corner. CI run of commit 74927c6.
