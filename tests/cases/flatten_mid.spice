.subckt mid a b
Xleaf a b leaf
.model logic d_cosim simulation="$ROOT/build/logic.so"
.ends mid
