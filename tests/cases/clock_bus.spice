generates clock_bus.vcd, clock_bus_ps.vcd and clock_bus.txt for the measurement tests, which run it in a temporary folder
* tests/conftest.py runs it with ngspice -b clock_bus.spice at the start of each test session

* 100 MHz clock, first rising edge at 5.05 ns
vclk clk 0 PULSE(0 1.8 5n 100p 100p 4.9n 10n)
rclk clk 0 1k

* four-bit count, value n from 2 + 10n ns
vbus0 bus0 0 PULSE(0 1.8 12n 100p 100p 9.9n 20n)
vbus1 bus1 0 PULSE(0 1.8 22n 100p 100p 19.9n 40n)
vbus2 bus2 0 PULSE(0 1.8 42n 100p 100p 39.9n 80n)
vbus3 bus3 0 PULSE(0 1.8 82n 100p 100p 79.9n 160n)

* enable for the tristate, high from 60 to 120 ns
ven en 0 PULSE(0 1.8 60n 100p 100p 60n 200n)

aconv [clk bus0 bus1 bus2 bus3 en] [dclk dbus0 dbus1 dbus2 dbus3 den] bridge
.model bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* dq starts unknown and dtri floats while den is low
aflop dbus0 dclk null null dq null flop
.model flop d_dff(ic=2)
atri dclk den dtri tristate
.model tristate d_tristate

.control
set wr_singlescale
set wr_vecnames
tran 10p 170n
eprvcd dclk dbus3 dbus2 dbus1 dbus0 dq dtri > clock_bus.vcd
eprvcd -t 1p dclk > clock_bus_ps.vcd
tran 1n 12n
wrdata clock_bus.txt v(clk) i(vclk)
.endc
.end
