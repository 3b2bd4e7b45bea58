* made-up section with a garbled value
.subckt section out vg1 vss
Cw0 vg1 vss 2e-14x
.ends section
