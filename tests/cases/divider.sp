resistor divider
.include @header@
v1 top 0 @supply@
r1 top mid 1k
r2 mid 0 3k
.control
op
let ratio = v(mid)/v(top)
echo "ratio = $&ratio"
.endc
.end
