* Three heated modes, the second with a source that no solution satisfies
* The runner test puts the kit's HBT models after this title line.
vcc vcc 0 2.5
vin inp 0 dc 0.9
vref inn 0 dc 0.9
xleft out_n inp emitter_left 0 npn13G2 Nx=1 selft={hbt_selft}
xright out_p inn emitter_right 0 npn13G2 Nx=1 selft={hbt_selft}
rleft vcc out_n 500
rright vcc out_p 500
rdegeneration_left emitter_left tail 100
rdegeneration_right emitter_right tail 100
rtail tail 0 100

* impossible once vimpossible is at 1 V: v/1k + (1 + v^2) = 0 has no real root
vimpossible control 0 dc 0
bimpossible spare 0 i = v(control) * (1 + v(spare) * v(spare))
rspare spare 0 1k

.control
heated_op balanced
print v(out_p) v(out_n)
alter vimpossible dc = 1
heated_op impossible
print v(out_p) v(out_n)
alter vimpossible dc = 0
alter vin dc = 0.95
heated_op apart
print v(out_p) v(out_n)
.endc
.end
