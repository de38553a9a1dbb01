* levelled state of the chain: every node held in the operating point of a fine run
* An operating point has no carrier, so on its own it starts each coupling capacitor, and each node
* that rectifies the carrier (squarer, held diode), away from its levelled charge; the filter node
* then drifts for microseconds. The deck sets lvN to the value of the Nth node of $levelled at the
* last point of its coarse run. That run ends on a whole number of carrier cycles (and of AM
* periods), where the source restarts, so the held values are one instant of the levelled cycle.
* Left out: nodes that a source sets, resistor bodies, and the drawn core's wiring, whose names
* follow its extraction (its ports are held). tests/test_bench_options.py holds the list to the
* leaf netlists, and the .ic cards to the list's order.

.control
* bench: pins, bias current input, slicer output and its load
set levelled = ( inp inn ibias car lout )
* top-level nets: input bias, quad gates and their bias, quad output, tails, common-mode loop,
* control voltage, slicer input, squarer and filter currents
set levelled = ( $levelled xdut.vcm_in xdut.vcm_c xdut.ibt xdut.ibp xdut.ibsq xdut.ibsl xdut.ir )
set levelled = ( $levelled xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.vg1 xdut.vg2 )
set levelled = ( $levelled xdut.outp xdut.outn xdut.sp xdut.sn xdut.mid xdut.pc xdut.cmc )
set levelled = ( $levelled xdut.vcp xdut.vcn xdut.slp xdut.sln xdut.vcms xdut.isq xdut.iref xdut.if )
* bias
set levelled = ( $levelled xdut.xbias.enb xdut.xbias.nb xdut.xbias.nc xdut.xbias.nr xdut.xbias.pg xdut.xbias.pr )
* VGA control: replicas, sinks, common-mode amplifier and slew aids
set levelled = ( $levelled xdut.xctl.cms xdut.xctl.cs1 xdut.xctl.cs2 xdut.xctl.ls1 xdut.xctl.ls2 )
set levelled = ( $levelled xdut.xctl.nd1 xdut.xctl.nd2 xdut.xctl.p1 xdut.xctl.p2 xdut.xctl.rt )
set levelled = ( $levelled xdut.xctl.slewdn xdut.xctl.slewup xdut.xctl.vref xdut.xctl.x1 xdut.xctl.zq )
* inverse square root
set levelled = ( $levelled xdut.xinv.a xdut.xinv.c xdut.xinv.dx xdut.xinv.dy xdut.xinv.e xdut.xinv.g )
set levelled = ( $levelled xdut.xinv.gl xdut.xinv.m xdut.xinv.m1 xdut.xinv.m2 xdut.xinv.m3 xdut.xinv.nd )
set levelled = ( $levelled xdut.xinv.q xdut.xinv.z )
* filter: held diode, filter capacitor, output mirrors and their bias
set levelled = ( $levelled xdut.xlpf.cl xdut.xlpf.f xdut.xlpf.g1 xdut.xlpf.nd xdut.xlpf.nm xdut.xlpf.pa )
set levelled = ( $levelled xdut.xlpf.pa2 xdut.xlpf.pb xdut.xlpf.sr1 xdut.xlpf.sr2 xdut.xlpf.vb2 xdut.xlpf.vcg )
* slicer
set levelled = ( $levelled xdut.xsl.ds xdut.xsl.dsb xdut.xsl.enb xdut.xsl.m3 xdut.xsl.o1n xdut.xsl.o1p )
set levelled = ( $levelled xdut.xsl.o2n xdut.xsl.o2p xdut.xsl.t1 xdut.xsl.t2 xdut.xsl.t3 )
* squarer: sources and drains of pair and replica, their coupled gates, bias
set levelled = ( $levelled xdut.xsq.cs1 xdut.xsq.cs2 xdut.xsq.csb xdut.xsq.gn xdut.xsq.gp xdut.xsq.gr )
set levelled = ( $levelled xdut.xsq.ib1 xdut.xsq.s1 xdut.xsq.s2 )
* VGA control: the CM loop compensation, between its zero resistor and CY
set levelled = ( $levelled xdut.xctl.cyt )
* VGA control: the common-mode reference current's diode and source
set levelled = ( $levelled xdut.xctl.xd xdut.xctl.xs )
.endc

.param lv1=0 lv2=0 lv3=0 lv4=0 lv5=0 lv6=0 lv7=0 lv8=0 lv9=0 lv10=0
.param lv11=0 lv12=0 lv13=0 lv14=0 lv15=0 lv16=0 lv17=0 lv18=0 lv19=0 lv20=0
.param lv21=0 lv22=0 lv23=0 lv24=0 lv25=0 lv26=0 lv27=0 lv28=0 lv29=0 lv30=0
.param lv31=0 lv32=0 lv33=0 lv34=0 lv35=0 lv36=0 lv37=0 lv38=0 lv39=0 lv40=0
.param lv41=0 lv42=0 lv43=0 lv44=0 lv45=0 lv46=0 lv47=0 lv48=0 lv49=0 lv50=0
.param lv51=0 lv52=0 lv53=0 lv54=0 lv55=0 lv56=0 lv57=0 lv58=0 lv59=0 lv60=0
.param lv61=0 lv62=0 lv63=0 lv64=0 lv65=0 lv66=0 lv67=0 lv68=0 lv69=0 lv70=0
.param lv71=0 lv72=0 lv73=0 lv74=0 lv75=0 lv76=0 lv77=0 lv78=0 lv79=0 lv80=0
.param lv81=0 lv82=0 lv83=0 lv84=0 lv85=0 lv86=0 lv87=0 lv88=0 lv89=0 lv90=0
.param lv91=0 lv92=0 lv93=0 lv94=0 lv95=0 lv96=0 lv97=0 lv98=0 lv99=0 lv100=0
.param lv101=0 lv102=0 lv103=0

.ic v(inp)={lv1} v(inn)={lv2} v(ibias)={lv3} v(car)={lv4} v(lout)={lv5}
.ic v(xdut.vcm_in)={lv6} v(xdut.vcm_c)={lv7} v(xdut.ibt)={lv8} v(xdut.ibp)={lv9} v(xdut.ibsq)={lv10}
.ic v(xdut.ibsl)={lv11} v(xdut.ir)={lv12}
.ic v(xdut.gp1)={lv13} v(xdut.gn1)={lv14} v(xdut.gp2)={lv15} v(xdut.gn2)={lv16} v(xdut.vg1)={lv17}
.ic v(xdut.vg2)={lv18}
.ic v(xdut.outp)={lv19} v(xdut.outn)={lv20} v(xdut.sp)={lv21} v(xdut.sn)={lv22} v(xdut.mid)={lv23}
.ic v(xdut.pc)={lv24} v(xdut.cmc)={lv25}
.ic v(xdut.vcp)={lv26} v(xdut.vcn)={lv27} v(xdut.slp)={lv28} v(xdut.sln)={lv29} v(xdut.vcms)={lv30}
.ic v(xdut.isq)={lv31} v(xdut.iref)={lv32} v(xdut.if)={lv33}
.ic v(xdut.xbias.enb)={lv34} v(xdut.xbias.nb)={lv35} v(xdut.xbias.nc)={lv36} v(xdut.xbias.nr)={lv37}
.ic v(xdut.xbias.pg)={lv38} v(xdut.xbias.pr)={lv39}
.ic v(xdut.xctl.cms)={lv40} v(xdut.xctl.cs1)={lv41} v(xdut.xctl.cs2)={lv42} v(xdut.xctl.ls1)={lv43}
.ic v(xdut.xctl.ls2)={lv44}
.ic v(xdut.xctl.nd1)={lv45} v(xdut.xctl.nd2)={lv46} v(xdut.xctl.p1)={lv47} v(xdut.xctl.p2)={lv48}
.ic v(xdut.xctl.rt)={lv49}
.ic v(xdut.xctl.slewdn)={lv50} v(xdut.xctl.slewup)={lv51} v(xdut.xctl.vref)={lv52}
.ic v(xdut.xctl.x1)={lv53} v(xdut.xctl.zq)={lv54}
.ic v(xdut.xinv.a)={lv55} v(xdut.xinv.c)={lv56} v(xdut.xinv.dx)={lv57} v(xdut.xinv.dy)={lv58}
.ic v(xdut.xinv.e)={lv59} v(xdut.xinv.g)={lv60}
.ic v(xdut.xinv.gl)={lv61} v(xdut.xinv.m)={lv62} v(xdut.xinv.m1)={lv63} v(xdut.xinv.m2)={lv64}
.ic v(xdut.xinv.m3)={lv65} v(xdut.xinv.nd)={lv66}
.ic v(xdut.xinv.q)={lv67} v(xdut.xinv.z)={lv68}
.ic v(xdut.xlpf.cl)={lv69} v(xdut.xlpf.f)={lv70} v(xdut.xlpf.g1)={lv71} v(xdut.xlpf.nd)={lv72}
.ic v(xdut.xlpf.nm)={lv73} v(xdut.xlpf.pa)={lv74}
.ic v(xdut.xlpf.pa2)={lv75} v(xdut.xlpf.pb)={lv76} v(xdut.xlpf.sr1)={lv77} v(xdut.xlpf.sr2)={lv78}
.ic v(xdut.xlpf.vb2)={lv79} v(xdut.xlpf.vcg)={lv80}
.ic v(xdut.xsl.ds)={lv81} v(xdut.xsl.dsb)={lv82} v(xdut.xsl.enb)={lv83} v(xdut.xsl.m3)={lv84}
.ic v(xdut.xsl.o1n)={lv85} v(xdut.xsl.o1p)={lv86}
.ic v(xdut.xsl.o2n)={lv87} v(xdut.xsl.o2p)={lv88} v(xdut.xsl.t1)={lv89} v(xdut.xsl.t2)={lv90}
.ic v(xdut.xsl.t3)={lv91}
.ic v(xdut.xsq.cs1)={lv92} v(xdut.xsq.cs2)={lv93} v(xdut.xsq.csb)={lv94} v(xdut.xsq.gn)={lv95}
.ic v(xdut.xsq.gp)={lv96} v(xdut.xsq.gr)={lv97}
.ic v(xdut.xsq.ib1)={lv98} v(xdut.xsq.s1)={lv99} v(xdut.xsq.s2)={lv100}
.ic v(xdut.xctl.cyt)={lv101}
.ic v(xdut.xctl.xd)={lv102} v(xdut.xctl.xs)={lv103}
