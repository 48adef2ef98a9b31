import sys

from pwm import figures, trim
from pwm.spice import SimulationError, environment, kit_cells, printed, run

KIT = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"]
RANGE = 0.15
# From the first cycle after the first equal pair of edges, each cycle's net charge was the same
# within 0.3 % over six cycles at tt, so two are averaged.
CYCLES = 2
FIGURES = ["icp_up_ua", "icp_dn_ua", "match_pct", "buffer_offset_mv", "buffer_range_error_mv",
           "buffer_pm_deg", "reset_ps", "offset_ps"]


def circuit(vlock):
    """Detector, pump and buffer from kit drivers, on the replica bias held at the locked vctrl."""
    period = figures.PERIOD
    return f"""
.param vlock={vlock} per={period} high={{per/2-50p}} t_ref=10n

* PRECISION
* The net charge is a fraction of a femtocoulomb a cycle. With bypass on and the default
* reltol it moved by up to 35 ps between decks that differed only in devices away from the
* pump; with these it moves by a few picoseconds.
.option bypass=0 reltol=1e-4

* SUPPLIES
Vcore vdd 0 {{vdd}}
Vbias_supply vdd_bias 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vlock vlock 0 {{vlock}}

* BIAS AT THE LOCKED VCTRL
Xbias_en_buffer vbench 0 0 vbench vbench bias_en sky130_fd_sc_hd__buf_2
Xbias vlock bias_en vbn vbp vdd_bias 0 replica_bias

* DETECTOR AND PUMP AT EQUAL EDGES
* fb of one cycle pairs with ref of the next. ref and fb carry the combiner's flop and its
* balance, as in the top cell.
Vref ref_source 0 pulse(0 {{vdd}} {{t_ref}} 50p 50p {{high}} {{per}})
Vfb fb_source 0 pulse(0 {{vdd}} {{t_ref+per}} 50p 50p {{high}} {{per}})
Venable enable_source 0 pwl(0 0 {{t_ref-1.5n}} 0 {{t_ref-1.45n}} {{vdd}})
Xref_buffer ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
Xfb_buffer fb_source 0 0 vbench vbench fb sky130_fd_sc_hd__clkbuf_4
Xenable_buffer enable_source 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_2
Xpfd ref fb pfd_en up upb dn dnb slip vdd 0 pfd
Xpump up upb dn dnb bias_en 0 slip vctrl_edges vbn vbp vdd 0 charge_pump
Vedges vlock vctrl_edges 0
Xset_flop ref 0 0 set_q vdd 0 edge_combiner_flop
Xfb_balance fb 0 0 balance_q vdd 0 edge_combiner_flop
Cw_ref ref 0 15f
Cw_fb fb 0 15f
Cw_up up 0 8f
Cw_upb upb 0 8f
Cw_dn dn 0 8f
Cw_dnb dnb 0 8f

* STATIC LEGS
Xup_only vbench 0 0 vbench bias_en 0 0 vctrl_up vbn vbp vdd 0 charge_pump
Xdn_only 0 vbench vbench 0 bias_en 0 0 vctrl_dn vbn vbp vdd 0 charge_pump
Xidle 0 vbench 0 vbench bias_en 0 0 vctrl_idle vbn vbp vdd 0 charge_pump
Vup vlock vctrl_up 0
Vdn vlock vctrl_dn 0
Vidle vlock vctrl_idle 0

* BUFFER ALONE
* Loaded like the dummy node: the MIM and the four steering gates.
.subckt buffer_load node held vdd
Xcap node 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xgate1 held node 0 vdd vdd 0 charge_pump_gate
Xgate2 held node 0 vdd vdd 0 charge_pump_gate
Xgate3 held node 0 vdd vdd 0 charge_pump_gate
Xgate4 held node 0 vdd vdd 0 charge_pump_gate
.ends
Vsweep sweep 0 {{vlock}}
Xfollower sweep follow follow bias_en vbn vdd 0 charge_pump_buffer
Xfollower_load follow sweep vdd buffer_load
Xopen vlock minus looped bias_en vbn vdd 0 charge_pump_buffer
Xopen_load looped vlock vdd buffer_load
Vinject looped minus dc 0 ac 1
"""


def control(vlock):
    period = figures.PERIOD
    start = 10e-9 + 1.5 * period
    stop = start + CYCLES * period
    return f"""
* CURRENTS AND BUFFER OFFSET AT LOCK
op
let icp_up = -i(vup)
let icp_dn = i(vdn)
let icp = (icp_up + icp_dn) / 2
let icp_up_ua = icp_up * 1e6
let icp_dn_ua = icp_dn * 1e6
let match_pct = 100 * abs(icp_up - icp_dn) / icp
let buffer_offset_mv = (v(xidle.dummy) - v(vlock)) * 1e3
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "match_pct = $&match_pct"
echo "buffer_offset_mv = $&buffer_offset_mv"
set icp_keep = $&icp

* BUFFER RANGE
dc Vsweep {vlock - RANGE} {vlock + RANGE} 0.01
let error = abs(v(follow) - v(sweep)) * 1e3
let buffer_range_error_mv = vecmax(error)
echo "buffer_range_error_mv = $&buffer_range_error_mv"

* BUFFER LOOP GAIN
op
ac dec 40 1e3 1e10
let loop_gain = -v(looped) / v(minus)
let gain_db = db(loop_gain)
let phase_deg = 180 * cph(loop_gain) / pi
meas ac unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=unity
let buffer_pm_deg = 180 + phase_unity
echo "buffer_pm_deg = $&buffer_pm_deg"

* RESET PULSE AND NET CHARGE AT EQUAL EDGES
tran 10p {stop + 5e-9} 0 20p
let half = v(vbench)[0] / 2
meas tran up_width trig v(up) val=$&half td={start} rise=1 targ v(up) val=$&half td={start} fall=1
meas tran dn_width trig v(dn) val=$&half td={start} rise=1 targ v(dn) val=$&half td={start} fall=1
let reset_ps = (up_width + dn_width) / 2 * 1e12
echo "reset_ps = $&reset_ps"
meas tran charge integ i(vedges) from={start} to={stop}
let icp = $icp_keep
let offset_ps = -charge / {CYCLES} / icp * 1e12
echo "offset_ps = $&offset_ps"
"""


def deck(env, vlock):
    netlist = env["netlist"].read_text()
    return (f"tapline detector, pump and buffer at the locked control voltage\n"
            f".include {env['header']}\n.include {env['netlist']}\n{kit_cells(KIT, netlist)}"
            f"{circuit(vlock)}\n.control\n{control(vlock)}\n.endc\n.end\n")


def main():
    try:
        env = environment()
        vlock = trim.locked_vctrl(env)
        values = printed(run("pump", deck(env, vlock), env["folder"]), FIGURES)
    except (SimulationError, OSError) as failure:
        print(f"pump: {failure}", file=sys.stderr)
        return 1
    print(f"vctrl_trim = {vlock:.6g}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"offset_abs_ps = {abs(values['offset_ps']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
