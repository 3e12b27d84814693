* Inner-net check

* Stop when a net that the deck reads or holds inside a drawn block is missing from the netlist:
* ngspice would take it for a new, dangling node. The deck names the nets in $inner_nets.
.control
let inner_nets_missing = -1
listing e > inner_nets.lst
shell PYTHONPATH=$ROOT python3 -m midrac.innernets inner_nets.lst inner_nets.raw $inner_nets
load inner_nets.raw
if inner_nets_missing ne 0
  echo "Error: a net inside a drawn block is missing from the netlist"
  quit 1
end
setplot const
.endc
