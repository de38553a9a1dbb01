* source fixture: supplies, bias current, enable, 200 ohm source and the 50 fF gate load
* The deck defines the amplitude control node amp (peak differential EMF, in V) and the
* parameter en0 (1: enabled from t = 0, so the operating point is taken with EN high).

* supplies, bias current, enable with a real edge
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ibias 0 ibias 10u
Ven en 0 PWL(0 {en0*vdd} 20n {en0*vdd} 21n {vdd})

* source EMF, 200 ohm differential
Bsp emfp emfc V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Bsn emfc emfn V = v(amp)/2*sin(2*3.14159265358979*40e6*time)
Rsp emfp inp 100
Rsn emfn inn 100

* 50 fF gate load: the demodulator's input inverter, on its own supply
XLN lout car 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP lout car vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
