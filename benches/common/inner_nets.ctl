* Inner-net check

* Stop when a net that the deck reads or holds inside a drawn block is missing from the netlist:
* ngspice would take it for a new, dangling node. The deck names the nets in $inner_nets. The
* expanded listing cuts lines over 4 kB (model cards) with a warning; element lines are shorter.
.control
listing e > inner_nets.lst
shell PYTHONPATH=$ROOT python3 -m midrac.innernets inner_nets.lst $inner_nets
if $shellstatus ne 0
  echo "Error: a net inside a drawn block is missing from the netlist, or the check failed"
  quit 1
end
.endc
