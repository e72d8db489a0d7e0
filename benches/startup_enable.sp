Ladrix startup_enable: the start-up with enable raised 2 us after reset is released
.include ../circuits/vga_channel.spice
.include controller.spice
.include startup_channel.spice

* enable rises midway between clock edges
venable enable_source 0 pwl(0 0 12.0125u 0 12.0135u {vdd})
.end
