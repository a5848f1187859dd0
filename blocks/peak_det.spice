* Tank amplitude detector with a replica rectifier and a VDD-ratio threshold.
* Diffusion rule: nf=1 gives ad=as=0.29*W and pd=ps=2*(W+0.29); an even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt peak_det vdd vss p n ib amp_hi

* BIAS
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ receiver diode, about 0.8 V at 20 uA
xmsm rm ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA hold discharge
xmsr rr ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xmsm
xmcn cp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA to the comparator tail mirror

* INPUT COUPLING
* The tank common mode (0.6 to 0.9 V) is blocked here, so the rectifier and its replica sit on
* the same divider and the trip depends on VDD alone. The bottom plate goes on the gate side.
xccp p gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, 0.93 of the swing reaches gp
xccn n gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrbp bias gp vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, high-pass corner near 90 MHz
xrbn bias gn vss sky130_fd_pr__res_high_po_0p35 l=50

* RECTIFIER AND REPLICA
xmrp vdd gp rm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source follower, about 2.5 fF at the gate because the source follows
xmrn vdd gn rm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmqp vdd trip rr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one sixth of a rectifier device
xmqn vdd trip rr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhm vss rm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ hold cap, under 1 mV of 8 GHz ripple
xmhr vss rr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* THRESHOLD DIVIDER
* A chain of 160 equal segments puts bias at 56/160 and trip at 109/160 of VDD. The replica
* then matches the rectifier output at a differential peak of 0.74*VDD. The replica devices are
* one sixth of the rectifier devices, which adds n*VT*ln(6) to their gate-source voltage. That
* term follows the peak loss of the rectifier over temperature and keeps the trip ratio within
* about 0.01 over the corners.
xrd001 vss div1 vss sky130_fd_pr__res_high_po_0p35 l=2.5 $ 3.5 kohm each, 3.3 uA in all
xrd002 div1 div2 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd003 div2 div3 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd004 div3 div4 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd005 div4 div5 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd006 div5 div6 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd007 div6 div7 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd008 div7 div8 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd009 div8 div9 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd010 div9 div10 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd011 div10 div11 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd012 div11 div12 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd013 div12 div13 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd014 div13 div14 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd015 div14 div15 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd016 div15 div16 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd017 div16 div17 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd018 div17 div18 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd019 div18 div19 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd020 div19 div20 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd021 div20 div21 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd022 div21 div22 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd023 div22 div23 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd024 div23 div24 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd025 div24 div25 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd026 div25 div26 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd027 div26 div27 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd028 div27 div28 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd029 div28 div29 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd030 div29 div30 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd031 div30 div31 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd032 div31 div32 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd033 div32 div33 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd034 div33 div34 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd035 div34 div35 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd036 div35 div36 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd037 div36 div37 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd038 div37 div38 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd039 div38 div39 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd040 div39 div40 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd041 div40 div41 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd042 div41 div42 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd043 div42 div43 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd044 div43 div44 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd045 div44 div45 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd046 div45 div46 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd047 div46 div47 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd048 div47 div48 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd049 div48 div49 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd050 div49 div50 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd051 div50 div51 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd052 div51 div52 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd053 div52 div53 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd054 div53 div54 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd055 div54 div55 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd056 div55 bias vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd057 bias div57 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd058 div57 div58 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd059 div58 div59 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd060 div59 div60 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd061 div60 div61 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd062 div61 div62 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd063 div62 div63 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd064 div63 div64 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd065 div64 div65 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd066 div65 div66 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd067 div66 div67 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd068 div67 div68 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd069 div68 div69 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd070 div69 div70 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd071 div70 div71 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd072 div71 div72 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd073 div72 div73 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd074 div73 div74 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd075 div74 div75 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd076 div75 div76 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd077 div76 div77 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd078 div77 div78 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd079 div78 div79 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd080 div79 div80 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd081 div80 div81 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd082 div81 div82 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd083 div82 div83 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd084 div83 div84 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd085 div84 div85 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd086 div85 div86 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd087 div86 div87 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd088 div87 div88 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd089 div88 div89 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd090 div89 div90 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd091 div90 div91 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd092 div91 div92 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd093 div92 div93 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd094 div93 div94 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd095 div94 div95 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd096 div95 div96 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd097 div96 div97 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd098 div97 div98 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd099 div98 div99 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd100 div99 div100 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd101 div100 div101 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd102 div101 div102 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd103 div102 div103 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd104 div103 div104 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd105 div104 div105 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd106 div105 div106 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd107 div106 div107 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd108 div107 div108 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd109 div108 trip vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd110 trip div110 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd111 div110 div111 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd112 div111 div112 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd113 div112 div113 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd114 div113 div114 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd115 div114 div115 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd116 div115 div116 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd117 div116 div117 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd118 div117 div118 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd119 div118 div119 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd120 div119 div120 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd121 div120 div121 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd122 div121 div122 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd123 div122 div123 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd124 div123 div124 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd125 div124 div125 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd126 div125 div126 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd127 div126 div127 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd128 div127 div128 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd129 div128 div129 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd130 div129 div130 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd131 div130 div131 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd132 div131 div132 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd133 div132 div133 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd134 div133 div134 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd135 div134 div135 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd136 div135 div136 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd137 div136 div137 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd138 div137 div138 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd139 div138 div139 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd140 div139 div140 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd141 div140 div141 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd142 div141 div142 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd143 div142 div143 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd144 div143 div144 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd145 div144 div145 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd146 div145 div146 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd147 div146 div147 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd148 div147 div148 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd149 div148 div149 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd150 div149 div150 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd151 div150 div151 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd152 div151 div152 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd153 div152 div153 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd154 div153 div154 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd155 div154 div155 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd156 div155 div156 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd157 div156 div157 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd158 div157 div158 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd159 div158 div159 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrd160 div159 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.5
xmdb vss bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tap decoupling
xmdt vss trip vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPARATOR
* PMOS inputs, because rm and rr sit near 0.5 V where an NMOS pair would have no tail headroom.
xmcpd cp cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmct ct cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail
xmca da rm ct ct sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb co rr ct ct sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb co da vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1p cob co vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n cob co vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2p amp_hi cob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 100 um of wire to the logic
xmi2n amp_hi cob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_p p vss 3f $ about 30 um of met4 from the tank
cw_n n vss 3f $ about 30 um of met4 from the tank
cw_ib ib vss 10f $ about 100 um of met2
cw_amp amp_hi vss 10f $ about 100 um of met2
.ends peak_det
