Ladrix startup: every node from 0 V, supply ramped in 10 us, controller reset with settle_cycles 0
.include ../circuits/vga_channel.spice
.include controller.spice
.include startup_channel.spice

* enable follows the supply
venable enable_source 0 pwl(0 0 10u {vdd})
.end
