* behavioural source with no solution once time passes 1 ns
b_loop a 0 v = time > 1n ? (v(a) > 0.5 ? 0 : 1) : 0
r_load a b 1k
c_load b 0 1p
.end
