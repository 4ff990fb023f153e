* Device stubs for Netgen, read ahead of a flint-cv cell netlist (circuit 1)

* The pins carry Netgen's names for an M element's terminals, so that each stub can be
* equated with the device class that the kit CDL's M elements create.
.subckt sky130_fd_pr__nfet_01v8 drain gate source bulk
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt drain gate source bulk
.ends
.subckt sky130_fd_pr__pfet_01v8 drain gate source bulk
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt drain gate source bulk
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 drain gate source bulk
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 drain gate source bulk
.ends
