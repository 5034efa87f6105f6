Ladder taps at DC, the converter's 32-segment ladder

Vrefp top 0 1.1
Vrefn bot 0 0.3
Xladder top bot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 0
+ ladder_w2p85_l5p7_s32

.control
op
let lsb = (v(top) - v(bot)) / 32
let below = v(bot)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let ladder_dnl_lsb = (v(t$k) - below) / lsb - 1
    print ladder_dnl_lsb
    let below = v(t$k)
end
let ladder_dnl_lsb = (v(top) - below) / lsb - 1
print ladder_dnl_lsb
let tap8_error_mv = 1000 * (v(t8) - v(bot) - 8 * lsb)
let tap12_error_mv = 1000 * (v(t12) - v(bot) - 12 * lsb)
let ladder_ua = -1e6 * i(vrefp)
print tap8_error_mv tap12_error_mv ladder_ua
.endc
.end
