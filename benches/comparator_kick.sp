Comparator kick on two 1 pF holds through an up trial and a down trial

* Placeholder until the bench is written: prints nothing but the supply.
Vdd vdd 0 {vdd}
.control
set num_threads=1
op
print v(vdd)
.endc
.end
