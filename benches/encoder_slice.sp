Encoder slice, every state of its inputs

* TL, T, TH and CBH count through their 16 states in binary, one state every
* 100 ns, with 1 ns edges. Every OR stage takes I from TL and S from T, so
* each stage also sees its four states. Each output drives one inverter.
Vdd vdd 0 {vdd}
Vtl tl 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
Vt t 0 pulse(0 {vdd} 200n 1n 1n 199n 400n)
Vth th 0 pulse(0 {vdd} 400n 1n 1n 399n 800n)
Vcbh cbh 0 pulse(0 {vdd} 800n 1n 1n 799n 1600n)

Xdut tl t th cbh tl tl tl tl tl t t t t t c cb h hb o0 o1 o2 o3 o4 vdd 0 encoder_slice

Xloadc c loadc vdd 0 inverter
Xloadcb cb loadcb vdd 0 inverter
Xloadh h loadh vdd 0 inverter
Xloadhb hb loadhb vdd 0 inverter
Xload0 o0 load0 vdd 0 inverter
Xload1 o1 load1 vdd 0 inverter
Xload2 o2 load2 vdd 0 inverter
Xload3 o3 load3 vdd 0 inverter
Xload4 o4 load4 vdd 0 inverter

.control
tran 1n 1600n
linearize
let top = v(vdd)[0]
echo supply $&top

* STATES
* One line a state, read 5 ns before the next state starts. The inputs are
* read back from their nodes, so a stuck source shows in the table.
set state = 0
while $state lt 16
    let index = ($state + 1) * 100 - 5
    let row = vector(13)
    let row[0] = v(tl)[index]
    let row[1] = v(t)[index]
    let row[2] = v(th)[index]
    let row[3] = v(cbh)[index]
    let row[4] = v(c)[index]
    let row[5] = v(cb)[index]
    let row[6] = v(h)[index]
    let row[7] = v(hb)[index]
    let row[8] = v(o0)[index]
    let row[9] = v(o1)[index]
    let row[10] = v(o2)[index]
    let row[11] = v(o3)[index]
    let row[12] = v(o4)[index]
    echo state $state $&row
    let next = $state + 1
    set state = "$&next"
end
.endc
.end
