* WHOLE-CIRCUIT TRANSIENT SETTINGS
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present. The
* bridges and d_cosim integrate nothing, so the standard 7 of the block benches is kept.
* The print step caps the internal step, so each tran takes its maximum step as print step too.
* A 200 ps step with device bypass off holds the loop testbench's single line delays closer to
* the 25 ps reference than a 100 ps step with bypass, at less cost. With bypass the settled delay
* wanders, and with the step left to the truncation error the detector slips.
.options bypass=0
.csparam max_step=200p
.control
set xtrtol=7
.endc
