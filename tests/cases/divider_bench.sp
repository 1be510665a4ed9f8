* divider test bench: echoes the divided voltage; root $ROOT
V1 top 0 DC {vsupply}
X1 top mid 0 divider rtop={rtop} rbot=1k
.control
op
let vmid = v(mid)
echo "vmid = $&vmid"
.endc
.end
