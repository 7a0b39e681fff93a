* SUPPLIES
vsupply vdd 0 {vdd}
vreference vdd_reference 0 {vdd}

* IREF SOURCE
* Reference branch on its own supply, so only the mirror output counts in the
* measured current and the output stops at compliance when the pin opens.
ireference reference_gate 0 10u
xreference reference_gate reference_gate vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xiref iref reference_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* TRIM PINS
* Static levels for the deck's trim_code.
vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}

* IF LOAD
cloadp ifp 0 1p
cloadn ifn 0 1p
rload ifp ifn 20k
