* Decks include this at top level, because signoff substitutes $ROOT in a deck and its
* includes but not in a listed cell. The library comes from make alloc-build.
* The 0.4 ns delay stands for the synthesised decode from cm to c1 and c2.
.model alloc_logic d_cosim (simulation="$ROOT/build/alloc/alloc_cosim.so" delay=0.4n)
