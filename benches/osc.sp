osc bench: free-running self-clock at the corner's supply, with ripple on dvdd, at 1.14, 1.2 and 1.26 V, and after slow supply ramps
* en rises 400 ns after dvdd has reached its level, and each frequency is taken over ten periods from the
* fifth rising edge of clk, where clk crosses half of dvdd. The runs end at 1 us, so that a period of up to
* 40 ns still gives fifteen edges, since the extracted cell runs near 26 ns at ss_cold. The bias takes up to
* 200 ns (ss_hot) to start after a supply step and its decoupling longer to settle. A clock enabled 20 ns
* after the step ran fast at first (9.1 ns against 11.6 ns at ss_cold), so en waits until the bias has
* settled, as it has in operation. The ripple run adds a 100 mV peak-to-peak square wave at 50 MHz to the corner's supply,
* standing for the logic that switches beside the oscillator. Its period is 1 s in the other runs, so that
* its edges set no breakpoints. The last three runs keep en low and read the drop across the bias resistor
* 1 us after dvdd has come up from 0 V in 1 ns, 1 us and 1 ms, which shows that the bias starts at a slow
* ramp as well as at a step.
.param supply={vdd} ripple=0 ramp=1n period=1 enable=1

vramp dvdd ripple pwl(0 0 {ramp} {supply})
vripple ripple 0 pulse({-ripple/2} {ripple/2} 0 0.1n 0.1n {period/2-0.1n} {period})
ven en 0 pwl(0 0 {ramp+400n} 0 {ramp+400.1n} {supply*enable})
ehalf half 0 dvdd 0 0.5
xselfclk en clk dvdd 0 selfclk

.control
set noaskquit
option numdgt=10
tran 0.02n 1000n 0 0.05n
meas tran first when v(clk)=v(half) rise=5
meas tran last when v(clk)=v(half) rise=15
meas tran supply_corner find v(dvdd) at=300n
set supply_v = "$&supply_corner"
let f_corner_mhz = 10 / (last - first) / 1e6
print f_corner_mhz
alterparam ripple = 0.1
alterparam period = 20n
reset
tran 0.02n 1000n 0 0.05n
meas tran first when v(clk)=v(half) rise=5
meas tran last when v(clk)=v(half) rise=15
let f_ripple_mhz = 10 / (last - first) / 1e6
print f_ripple_mhz
alterparam ripple = 0
alterparam period = 1
alterparam supply = 1.14
reset
tran 0.02n 1000n 0 0.05n
meas tran first when v(clk)=v(half) rise=5
meas tran last when v(clk)=v(half) rise=15
let f_1v14_mhz = 10 / (last - first) / 1e6
print f_1v14_mhz
alterparam supply = 1.2
reset
tran 0.02n 1000n 0 0.05n
meas tran first when v(clk)=v(half) rise=5
meas tran last when v(clk)=v(half) rise=15
let f_1v20_mhz = 10 / (last - first) / 1e6
print f_1v20_mhz
alterparam supply = 1.26
reset
tran 0.02n 1000n 0 0.05n
meas tran first when v(clk)=v(half) rise=5
meas tran last when v(clk)=v(half) rise=15
let f_1v26_mhz = 10 / (last - first) / 1e6
print f_1v26_mhz
alterparam supply = $supply_v
alterparam enable = 0
reset
tran 1n 1.02u
let drop = v(dvdd) - v(xselfclk.rs)
meas tran drop_steady find drop at=1.01u
print drop_steady
alterparam ramp = 1u
reset
tran 1n 2.02u
let drop = v(dvdd) - v(xselfclk.rs)
meas tran drop_ramp_1us find drop at=2.01u
meas tran ramp_middle_1us find v(dvdd) at=0.5u
print drop_ramp_1us ramp_middle_1us
alterparam ramp = 1m
reset
tran 1u 1.00102m
let drop = v(dvdd) - v(xselfclk.rs)
meas tran drop_ramp_1ms find drop at=1.00101m
meas tran ramp_middle_1ms find v(dvdd) at=0.5m
print drop_ramp_1ms ramp_middle_1ms
.endc
.end
