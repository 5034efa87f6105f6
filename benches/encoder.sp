Encoder gates, every state of their inputs

* TL, T and TH count through their eight states in binary, one state every
* 100 ns, with 1 ns edges. The slice's XOR2 takes TL and T, and the flag
* gates are wired as in the encoder, BYPASS from TL and RATIO23 from BYPASS
* and T, so each gate sees every state of its inputs. C and X each drive an
* XOR2 input, as in the trees.
Vdd vdd 0 {vdd}
Vtl tl 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
Vt t 0 pulse(0 {vdd} 200n 1n 1n 199n 400n)
Vth th 0 pulse(0 {vdd} 400n 1n 1n 399n 800n)

Xdut tl t th c tl t x vdd 0 gray_slice
Xbypass tl bypass vdd 0 inverter
Xratio bypass t ratio vdd 0 nor2

Xloadc c 0 loadc vdd 0 xor2
Xloadx x 0 loadx vdd 0 xor2
Xloadr ratio loadr vdd 0 inverter

.control
tran 1n 800n
linearize
let top = v(vdd)[0]
echo supply $&top

* STATES
* One line a state, read 5 ns before the next state starts. The inputs are
* read back from their nodes, so a stuck source shows in the table.
set state = 0
while $state lt 8
    let index = ($state + 1) * 100 - 5
    let row = vector(7)
    let row[0] = v(tl)[index]
    let row[1] = v(t)[index]
    let row[2] = v(th)[index]
    let row[3] = v(c)[index]
    let row[4] = v(x)[index]
    let row[5] = v(bypass)[index]
    let row[6] = v(ratio)[index]
    echo state $state $&row
    let next = $state + 1
    set state = "$&next"
end
.endc
.end
