Reference switch gate logic
===========================

The first reference switch gated its four switches with nand and nor gates from vddd. The
node between the two series pfets of each nor floated whenever both were off, and the
edge of ph2d_b lifted it to 2.09 V. The sampler bench gave a stress ratio of 1.16 on the
series pfet (drain to gate) in build/run_sampler.

Each switch gate is now an inverter after a transmission-gate mux. The mux passes ph2d (or
ph2d_b) while its decision is set and is otherwise held by one pull device, so no node of the
logic is ever left floating. The worst logic node is now the mux output, which follows the
clock generator's own overshoot on ph2d_b.
