Open-loop gain and unity-gain bandwidth of the OTA, miller_ota

* supply, bias and reference
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vref ref 0 1.0
Vinp inp 0 dc 1.0 ac 1

xbias vdd 0 ibias pbias bias
xdut vdd 0 inp inn out pbias 0 miller_ota
Cload out 0 1p

* The servo closes the loop at DC and holds INN at AC ground above a few microhertz.
Lservo out inn 1G
Cservo inn ref 1

.control
ac dec 50 1 1g

* gain at 1 Hz
let gain = vdb(out)
let gain_db = gain[0]
print gain_db

* first fall through 0 dB
meas ac ubw_hz when vdb(out) = 0 fall = 1
let ubw_mhz = ubw_hz / 1e6
print ubw_mhz
.endc
