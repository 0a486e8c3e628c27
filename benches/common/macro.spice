* clear_hold netlists for the benches

* leaf blocks; signoff replaces those that a configuration lists, and brings
* th_core's own sub-blocks with th_core
.include blocks/th_core.spice
.include blocks/trimdac.spice
.include blocks/bias.spice
.include blocks/clkgen.spice

* levels above the cells
.include top/wireloads.spice
.include top/clear_hold.spice
