* Decks include this at top level, because signoff substitutes $ROOT in a deck and its
* includes but not in a listed cell. The library comes from make alloc-build.

* The delay is the routed decode from the output of the cm input cell to the inputs of the
* c1 and c2 output buffers, whose transistor stand-ins are the buffers of the alloc cell.
* make alloc-decode read the worst of both outputs and edges with sta from 6_final.v and
* 6_final.spef of bash flow/run.sh: 0.7069 ns at ss_n40C_1v60, 0.3288 ns at tt_025C_1v80
* and 0.2166 ns at ff_100C_1v95. Each is rounded up to 20 ps, because most delays off that
* grid stopped tests/alloc_cosim.sp with "Timestep too small" at a source edge. The corner
* is told by its logic supply vddl (1.62, 1.8 and 1.98 V), since a deck gets no process name.
.model alloc_logic d_cosim (simulation="$ROOT/build/alloc/alloc_cosim.so"
+ delay={vddl < 1.71 ? 0.72n : vddl < 1.89 ? 0.34n : 0.22n})
