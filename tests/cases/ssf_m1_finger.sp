* One finger of M1 at the follower's operating point, gate capacitances
Vsource s 0 {source}
Vgate g 0 {gate}
Vdrain d 0 {drain}
XM1 d g s s sky130_fd_pr__pfet_01v8_lvt w={width} l={length}
.control
set num_threads=1
set numdgt=12
op
let id = i(Vdrain)
let cgg = @m.xm1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let cgs = -@m.xm1.msky130_fd_pr__pfet_01v8_lvt[cgs]
let cgd = -@m.xm1.msky130_fd_pr__pfet_01v8_lvt[cgd]
let cgb = -@m.xm1.msky130_fd_pr__pfet_01v8_lvt[cgb]
let cgdo = @m.xm1.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let cgso = @m.xm1.msky130_fd_pr__pfet_01v8_lvt[cgso]
echo "id = $&id"
echo "cgg = $&cgg"
echo "cgs = $&cgs"
echo "cgd = $&cgd"
echo "cgb = $&cgb"
echo "cgdo = $&cgdo"
echo "cgso = $&cgso"
.endc
.end
