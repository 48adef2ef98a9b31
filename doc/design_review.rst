Design review
=============

The plan was reviewed twice by reading and arithmetic, with no simulation, by reviewers who
had only the requirements and the plan. Each finding below names the case that failed, how
bad it was, what changed in the design, and the testbench or run that covers it now. A run
marked "not built yet" stands in signoff/pending until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A NAND input gate makes node 0 follow the falling clock edge, so t24 samples the
       next count and the ref and high codes come out 32 LSB long. The line rests high in
       power-down.
     - breaks exact pulses
     - The input gate is AND(clk, line_en), so node 0 rises 1 to 3 ns after clk and the
       line rests low. The window logic is timed against that phase.
     - wake at every corner (codes with fine parts 0 and 31), the logic testbench's window
       checks and the flow's t8 and t24 clocks
   * - 2
     - In power-down vctrl = vdd keeps the degenerated leg at full current and the pulls
       force the bias diodes on, 0.1 to 1 mA.
     - breaks the sleep current
     - bias_en opens series switches in the degenerated leg and both diode legs before the
       pulls act, so the pulls drive bare gates.
     - sleep at 85 C at every corner
   * - 3
     - With the clock running in power-down, the clocked flops draw over 1 uA, hidden from
       a testbench that runs the logic in d_cosim.
     - breaks the sleep current, unseen
     - A kit clock-gate latch (sky130_fd_sc_hd__dlclkp_1) stops the logic clock while pd
       is high and reopens only while clk is low.
     - sleep, with the clock gate on transistors. The sleep run with the logic's
       gate-level netlist is not built yet.
   * - 4
     - The detector keeps its state through power-down, so dn can be latched at entry, and
       a detector that powers up armed pins vctrl at vdd.
     - breaks sleep and wake
     - pfd_en low clears every detector flop asynchronously and holds up and dn low. pfd_en
       rises at least two cycles after line_en.
     - sleep entered while node 0 is high, and wake started from the worst detector state
       (armed, dn high)
   * - 5
     - A clock gap with pd low leaves dn set, so the line grows past two periods and settles
       there.
     - breaks lock to one period outside the rows
     - The detector raises slip on a second ref edge while up is set, which clamps vctrl and
       clears the detector for one cycle.
     - relock testbench: a 2 us clock gap with pd low at ss_hot and ff_cold (rows
       relock_cycles and relock_error)
   * - 6
     - vbn and vbp poles of 8 to 18 ns inside a loop of gain 0.5 overshoot by 1.2 to 5 LSB
       at ff_cold.
     - breaks loop stability
     - Loop gain 0.05 to 0.2 per cycle at every corner, bias time constants under 10 ns.
     - wake (overshoot_lsb) at every corner
   * - 7
     - A switch between the pump source and vctrl shares charge with a floating node every
       cycle, about 0.2 LSB of static error at ss_hot.
     - uses most of the lock window
     - Switches sat between each source and its rail in the first cut, sources have L of
       0.5 um or more, fb carries a dummy of the arming flop's clock load. The rail switches
       left a node of their own and were replaced by steering into a buffered dummy node
       (C1 to C3 below).
     - wake (lock_error_lsb) at every corner, pump testbench rows at every corner
   * - 8
     - A 200 to 400 ps reset path cannot hold over the corners, and long reset with
       mismatched legs costs static error.
     - costs margin
     - Reset path about 250 ps at tt, 150 ps or more at ff_cold, 600 ps or less at ss_hot,
       up and dn within 10 % at ss_hot.
     - pump testbench at the trimmed vctrl of every corner (rows pump_reset_width and
       pump_match)
   * - 9
     - The corner pulses testbench loses its trimmed vctrl when the wake sequence clamps
       vctrl.
     - breaks exact pulses at corners
     - The clamp follows pd and rstb, not bias_en. The pulses testbench pulses rstb, then
       presets vctrl to the trimmed value until just before pfd_en rises.
     - reset, sleep and relock, which preset vctrl the same way; pulses, now a block
       testbench with no row
   * - 10
     - About 900 BSIM4 devices at 1.5 to 5 s per clock cycle make a 640-cycle pulses run
       take up to 53 minutes, and CI several CPU-hours.
     - breaks the CI time aim
     - Frames start at the first frame boundary after the run begins, ordered ref, high,
       low, ending at the low frame's fall. Seconds per cycle are measured and recorded.
       The first cut ran at about 16 s per cycle. With trtol kept at 7 next to the XSPICE
       devices, device bypass and 242 fewer devices it runs at about 5.4 s per cycle, and
       the sign-off stage of a whole signoff run takes 51 min on 8 cores, so this finding is
       still open.
     - CI wall time and seconds per cycle in the README
   * - 11
     - The locked budget left out the logic and the crowbar current of 66 tap buffers fed
       by slow starved edges.
     - costs all margin on the locked current
     - Tap buffers limit their crowbar current, and only nodes 0, 8, 24 and 32 drive an aux
       buffer. Budget 200 uA on transistors plus 40 uA of logic current from the flow.
     - wake (supply_ma at tt, with the routed logic's current)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A long logic reset while awake leaves vctrl floating. It leaks low, the line
       restarts longer than one period, and the loop settles at two periods.
     - breaks lock to one period
     - vctrl is clamped to vdd while pd is high or rstb is low (hold = pd or not rstb), so
       every reset restarts the line at its minimum delay. The pulses testbench presets
       vctrl after rstb is released.
     - reset testbench: first line delay after a logic reset from lock, every corner
   * - 2
     - A long clock gap drags the bias current down by more than a hundred, so the input
       dummy cannot follow the clock when it returns, ref never rises and slip never fires.
     - loop stuck until the next power-down
     - The enabled bias keeps a minimum current that passes the clock at vctrl = 0 at every
       corner, with the 1.3 T range kept at ff_cold.
     - line_bias block testbench (line_delay_zero_ns, the delay at vctrl = 0, at each
       corner), relock testbench (a 2 us gap, the time vctrl takes to reach its floor with
       dn held, at ss_hot and ff_cold)
   * - 3
     - supply_ma covers the transistors only, so the locked current row can pass while the
       logic's current takes the total over 0.25 mA.
     - hides a miss of the locked current
     - The logic's active current from the routed netlist at typical is to be added to
       supply_ma before it is printed.
     - not built yet, because the flow does not exist yet

Review of the corner revision
-----------------------------

The first whole circuit missed the locked rows at ss (the line settled about 0.4 LSB short)
and the power-down row at ff_cold (2.37 uA). The revised plan was read once more, against the
first-cut netlists, and the whole change was read again after it was built. Nothing was
simulated in either reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The detector and pump alone explain only about half of the static error at ss_hot,
       so rebuilding the pump alone cannot meet the 0.25 LSB window there.
     - wake rows stay failed at ss
     - The error was traced term by term before anything was rebuilt: pump charge at
       equal edges, up and dn on-times, ref and fb skew, transient settings. The loop
       testbench prints each term, and the note on static phase error gives the budget.
     - loop testbench (settled_error_lsb, ref_fb_skew_ps, up_width_ps, dn_width_ps), pump
       testbench (offset_ps) at every corner, wake at every corner
   * - C2
     - Up and dn matched within 10 % give 60 ps over a 600 ps reset, the whole pump budget,
       and a 15 mV buffer offset adds about 36 ps.
     - uses the static budget twice over
     - Up and dn within 5 % at the locked vctrl of every corner, buffer offset under 5 mV
       (3 sigma).
     - rows pump_match (every corner), pump_offset, pump_offset_mismatch and
       buffer_offset_mismatch (20 samples)
   * - C3
     - A five-transistor OTA with a pMOS pair cannot reach the lock voltages, and an nMOS
       pair with narrow loads floors near 0.9 V.
     - dummy node not held, steering useless
     - nMOS input pair with its tail on vbn and wide 16/2 um loads.
     - rows buffer_range and buffer_phase_margin (pump testbench, every corner)
   * - C4
     - A four times smaller step can cost 8 to 12 s a cycle, and a 10 us relock gap is
       100,000 timepoints at 100 ps.
     - CI time
     - Convergence runs at tt and ss_hot decide the step; the relock gap is 2 us, the time
       vctrl takes to reach its floor with dn held.
     - make convergence (note on transient settings), relock rows at ss_hot and ff_cold
   * - C5
     - The pump's power-down switches followed hold, so the sources would conduct hundreds
       of microamps in series for the cycles between the release of pd and bias_en.
     - crowbar at each wake
     - The sources and the buffer's tail follow bias_en; every leg of the pump and the
       buffer is open in power-down.
     - sleep at 85 C at every corner, wake
   * - C6
     - ref carries the combiner's set flop and its wire and fb carries no equal load, which
       skews the detector's inputs.
     - static error
     - fb clocks an equal flop whose data stays low, with an equal wire.
     - loop testbench (ref_fb_skew_ps, within 7 ps at every corner on the schematic)
   * - C7
     - pfet_01v8 at L = 0.15 um leaks about 57 nA per micrometre at ff and 85 C, so the
       stage switches and tap buffers that stand off against vdd in power-down drew 2.37 uA.
     - breaks the power-down row at ff_cold
     - Every pMOS that stands off against vdd in power-down is drawn at L = 0.2 um.
     - sleep at 85 C at every corner (0.266 uA at ff_cold, line and bias extracted, in the
       clean-clone run of e395b80, with the dummy node held in power-down as in C11)
   * - C8
     - The sign-off transient settings (100 ps, trtol 7, bypass) put the settled error at
       ss_hot 0.055 LSB more negative than a 25 ps, trtol 1 reference, and single delays at
       tt up to 0.05 LSB off.
     - fails the 0.03 LSB agreement that the settings need
     - The settings are chosen from make convergence on the loop testbench at tt and
       ss_hot, and written once, in the include that every whole-circuit testbench reads.
       Device bypass turned out to make the settled delays wander by 0.015 to 0.03 LSB; with
       it off the 100 ps step is steady and 0.033 LSB off the reference, at about a fifth
       more run time. No candidate meets 0.03 LSB yet (transient_settings, pending).
     - make convergence (note on transient settings)
   * - C9
     - The first steering pump's gates were standard devices of 0.84 and 4 um, which barely
       conduct with vctrl near mid-supply at ss, and each pair was driven one inverter
       apart; its up source copied the line's L = 0.5 diode with 0.45 V less across it.
     - net charge -331 to +203 ps, loop 0.225 LSB long at ss_cold, pump_match 16 %
     - Low-Vt steering gates of the least size, a pass-gate and inverter drive whose
       crossings meet within 15 ps, and an up bias of its own at L = 1 (note on the pump's
       gates and drive).
     - rows pump_offset, pump_match and pump_reset_width (pump testbench, every corner),
       wake and loop_stability at every corner, planted fault pump_enable_switch
   * - C10
     - The pump's sources were single vbn units (1/1 um), the detector's flops were at the
       least width, and the dummy-node buffer's pair was 8/2 um: Iup - Idn of one pump spread
       by 6.3 % (one sigma) and flowed through the buffer, and the up and dn pulse widths
       spread by 17 ps.
     - pump_offset_mismatch 111 ps against 61, buffer_offset_mismatch 17.3 mV against 5
     - Down sources and up feeds at 3/5 um, up diode and sources at L = 2, the flops at twice
       their width, the buffer's pair and loads at 32/2 um (note on the pump under mismatch).
     - rows pump_offset_mismatch and buffer_offset_mismatch (pump testbench, 20 mismatch runs
       at tt), and the pump rows at every corner
   * - C11
     - In power-down nothing drove the pump's dummy node, which charged towards vdd for
       microseconds after pd.
     - sleep current at ff_cold 0.488 uA and still falling, over the 0.4 uA budget
     - A pMOS on bias_en holds the dummy node at vdd in power-down (note on the dummy node in
       power-down).
     - sleep at 85 C at every corner

Third review
------------

The plan for the model, the voice rows, the logic and its flow was read against the project as
it stood, with the logic mapped onto the kit's cells, three kit cells' leakage simulated and the
SNDR computed from pulse edges.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI already spent 9.0 CPU-hours. The SNDR on 20 samples, the gate-level sleep run, the
       model fit in pulses and the flow would bring it to about 10.3 h and 94 min on 8 cores.
     - breaks the CI budget
     - Additions are paid for by cuts. The relock run's settled window closes at cycle 120
       after the clock returns instead of 200, wake ends 225 cycles after the release instead
       of 252, the voice figure comes from the 20 mismatch runs that even_taps already makes,
       and the planted mux fault aims at the model testbench (a few CPU-minutes a corner).
       With the logic built, the trim search before each command testbench became four
       short secant runs on the line's speed instead of eight regula falsi runs, the sleep
       testbench solves the held logic apart from the loop's transient and starts the loop
       from the trimmed vctrl, and the pump testbench averages its net charge over two
       settled cycles instead of four.
     - CPU time of each testbench in the README, ci_time
   * - D2
     - The taps testbench simulates only the line and bias, so a slip in the mux's selects
       leaves the voice figure unchanged and only exact_corners (the pulses runs at four
       corners) catches it. A patch to a drawn cell's schematic changes nothing.
     - the model fault cannot be caught cheaply
     - A model testbench at every corner fits the model's parameters from one block run of the
       extracted line and bias at the locked vctrl driving the mux and the combiner, and the
       project row mux_spread bounds the spread of the 32 fitted mux paths at 0.1 LSB.
     - model testbench (mux_spread) with the planted fault tap_mux_root_selects
   * - D3
     - A model with its own counter and code register copies the logic, so a logic fault
       leaves the model's pwm unchanged.
     - the logic testbench cannot see the logic
     - The model instantiates tapline_ctrl and models only the line's node times (t8 and t24
       included), the mux paths and the combiner's flops sampling set_win and rst_win.
     - model_agree in wake at every corner; the logic testbench (logic_bench) with the
       planted fault reset_window_late
   * - D4
     - The flow runs in its own command testbench at its slow and fast corners, and
       testbenches share no results, so pulses_typ has no typical power report to read and
       its post-processing, with exact_typ and battery_locked, would fail.
     - breaks two met rows
     - The build synthesises the logic onto sky130_fd_sc_hd with the flow's own synthesis.
       pulses_typ estimates the logic's active current from that netlist with OpenSTA at tt,
       with the switching of a gate-level run of the same netlist, and adds it to supply_ma as
       an estimate. The flow testbench prints its slack, route violations and routed power.
     - superseded by E3: wake (logic_ma and supply_ma from the routed block), flow
       testbench (power_uw), datasheet
   * - D5
     - A gate-level copy of the logic running in the sleep deck adds about 2,100 transistors to
       four runs for about 20 nA of leakage, and the plan opened a header switch on a rule that
       disagreed with the work item.
     - costs CPU, and two rules disagree
     - The sleep testbench keeps the running loop with the logic in d_cosim and adds the
       synthesised netlist on transistors, held in its power-down state on a supply source of
       its own, whose current is added to supply_ua. The held netlist moves nothing, so it is
       solved at its operating point in a deck of its own rather than at every timepoint of
       the loop's transient. A header switch follows only if that current exceeds 0.4 uA at
       ff and 85 C.
     - sleep at every corner (logic_ua beside supply_ua)

Fourth review
-------------

The plan for a sign-off that lands on two cores, the supply feedforward mode and the rest of the
core drawn was read by one reviewer with the specification and the plan, with no simulation.
E3 and E4 concern the sign-off and are below. E1, E2 and E5 concern the feedforward mode, which
is not built yet, and stand on the pending list until it is. E3's parts on the sense modulator
belong to the mode as well.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E3
     - The analog allocations already filled 200 µA, so 45 µA of routed logic and 20 µA of
       sense modulator make 265 µA against 0.25 mA, and a modulator flop clocked through
       power-down draws about 0.67 µA.
     - breaks battery_locked and battery_sleep
     - The budget follows what the transistors draw (130 µA analog, 45 µA routed logic, 40 µA
       for the mode). The build routes the logic with the stock flow, and the wake testbench
       adds the routed block's current at tt (clock trees, hold buffers and wire parasitics,
       with the switching of a gate-level run of the routed netlist over the ref and high
       frames) in place of the synthesised netlist's. The modulator is to run on the logic's
       gated clock.
     - wake (logic_ma and supply_ma at tt). The modulator's share in sleep and its current
       with ff_en high are not built yet.
   * - E4
     - At 3.5 s a whole-circuit cycle the whole-circuit runs cost 2.1 h and the rest 1.7 h, so
       a CI run cannot land on two cores within 120 minutes.
     - CI cannot land on two cores
     - One whole-circuit run a corner (wake through the frames), the cost of a cycle
       profiled and the transient settings changed only where the convergence testbench shows
       them as accurate, a cheaper trim search, and every testbench's CPU recorded with the
       total and its two-core time.
     - CPU time of each testbench in the README, ci_time and cycle_cost (both unmet, 6.35
       CPU-hours and about 8 s a cycle), notes on the cost of a clock cycle and on transient
       settings. No run was made on a two-core machine.
