* S11 of a 50 ohm plus j50 ohm port load
* Gear at 100 steps a cycle reads the coil as 0.003 + j50.066 ohm, so the
* deck gives -6.9808 dB, not the exact -6.9897 dB.
* expect: s11_db = -6.9808 +- 0.003
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port series 50
lport series vss {50/(2*3.14159265358979*915e6)}
rmid mid vss 1k
.ends load

.control
set duts = ( dut )
set tied = ( dut )
set cycles = 300
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
.end
