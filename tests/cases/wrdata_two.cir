RC step written by wrdata
* ---------------------------------------------------------------------------
* wrdata_two.cir   Source of the two-vector wrdata test file
* ---------------------------------------------------------------------------

V1 a 0 PULSE(0 0.7 0 40p 40p 160p 400p)
R1 a b 1k
C1 b 0 50f

.options method=trap

.control
tran 20p 400p
wrdata wrdata_two.txt v(a) v(b)
quit
.endc

.end
