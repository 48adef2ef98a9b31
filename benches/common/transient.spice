* WHOLE-CIRCUIT TRANSIENT SETTINGS
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present. The
* bridges and d_cosim integrate nothing, so the standard 7 of the block benches is kept.
* The print step caps the internal step, so each tran takes its maximum step as print step too.
* A figure that is the time of single edges needs the 100 ps step: with 200 ps, single line
* delays came out up to 0.15 LSB off. An average current or a coarse ratio takes 200 ps.
.csparam edge_step=100p
.csparam average_step=200p
.control
set xtrtol=7
.endc
