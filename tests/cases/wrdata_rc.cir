* Four-symbol RC wrdata case
Vtx tx 0 pwl(0 0.4 152.5p 0.4 172.5p -0.133333 277.5p -0.133333 297.5p 0.133333 350p 0.133333)
R1 tx rx 50
C1 rx 0 0.4p
.control
set num_threads=1
tran 5p 400p 0 5p
wrdata wrdata_rc.txt v(tx) v(rx)
.endc
.end
