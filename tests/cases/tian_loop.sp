two-pole loop of known gain for the Tian probe
* inverting gain {gain} with poles set by 1 kohm and c1, c2; 100 kohm load on the input
E1 n1 0 0 xin {gain}
R1 n1 n2 1k
C1 n2 0 {c1}
E2 n3 0 n2 0 1
R2 n3 out 1k
C2 out 0 {c2}
Rl xin 0 100k
Vi out xin dc 0 ac 1
Ii 0 out dc 0 ac 0
.control
ac dec 40 1k 10g
alter vi acmag=0
alter ii acmag=1
ac dec 40 1k 10g
set wr_singlescale
set wr_vecnames
let v1 = ac1.v(out)
let i1 = ac1.i(vi)
let v2 = ac2.v(out)
let i2 = ac2.i(vi)
wrdata loop.txt real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2)
.endc
.end
