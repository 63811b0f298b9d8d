* strobe delay line
.subckt rx_dlyline in code6 code5 code4 code3 code2 code1 code0 out outb vdd vss
* The coarse select is decoded straight from the code pins. Retiming it into the
* delayed-strobe domain, so that a tap change lands while both taps are low, is
* not in this cut, so the code must only change while the line is idle.

* input buffer
Nn1 inb in vss vss nmos_lvt l=20n nfin=1 $ same input load as the dummy on clkb
Np2 inb in vdd vdd pmos_lvt l=20n nfin=1
Nn3 tap0 inb vss vss nmos_lvt l=20n nfin=1 $ matches the chain inverters
Np4 tap0 inb vdd vdd pmos_lvt l=20n nfin=1

* coarse chain, two inverters a tap
Nn5 mid0 tap0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: with its gate loads, 17 ps a tap at tt (dly tt)
Np6 mid0 tap0 vdd vdd pmos_lvt l=20n nfin=1
Nn7 tap1 mid0 vss vss nmos_lvt l=20n nfin=1
Np8 tap1 mid0 vdd vdd pmos_lvt l=20n nfin=1
Nn9 vss mid0 vss vss nmos_lvt l=20n nfin=2 $ inner node load
Np10 vdd mid0 vdd vdd pmos_lvt l=20n nfin=2
Nn11 vss tap0 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: keeps the tap above the fine full scale at every corner
Np12 vdd tap0 vdd vdd pmos_lvt l=20n nfin=3
Nn13 mid1 tap1 vss vss nmos_lvt l=20n nfin=1
Np14 mid1 tap1 vdd vdd pmos_lvt l=20n nfin=1
Nn15 tap2 mid1 vss vss nmos_lvt l=20n nfin=1
Np16 tap2 mid1 vdd vdd pmos_lvt l=20n nfin=1
Nn17 vss mid1 vss vss nmos_lvt l=20n nfin=2
Np18 vdd mid1 vdd vdd pmos_lvt l=20n nfin=2
Nn19 vss tap1 vss vss nmos_lvt l=20n nfin=3
Np20 vdd tap1 vdd vdd pmos_lvt l=20n nfin=3
Nn21 mid2 tap2 vss vss nmos_lvt l=20n nfin=1
Np22 mid2 tap2 vdd vdd pmos_lvt l=20n nfin=1
Nn23 tap3 mid2 vss vss nmos_lvt l=20n nfin=1
Np24 tap3 mid2 vdd vdd pmos_lvt l=20n nfin=1
Nn25 vss mid2 vss vss nmos_lvt l=20n nfin=2
Np26 vdd mid2 vdd vdd pmos_lvt l=20n nfin=2
Nn27 vss tap2 vss vss nmos_lvt l=20n nfin=3
Np28 vdd tap2 vdd vdd pmos_lvt l=20n nfin=3
Nn29 mid3 tap3 vss vss nmos_lvt l=20n nfin=1
Np30 mid3 tap3 vdd vdd pmos_lvt l=20n nfin=1
Nn31 tap4 mid3 vss vss nmos_lvt l=20n nfin=1
Np32 tap4 mid3 vdd vdd pmos_lvt l=20n nfin=1
Nn33 vss mid3 vss vss nmos_lvt l=20n nfin=2
Np34 vdd mid3 vdd vdd pmos_lvt l=20n nfin=2
Nn35 vss tap3 vss vss nmos_lvt l=20n nfin=3
Np36 vdd tap3 vdd vdd pmos_lvt l=20n nfin=3
Nn37 mid4 tap4 vss vss nmos_lvt l=20n nfin=1
Np38 mid4 tap4 vdd vdd pmos_lvt l=20n nfin=1
Nn39 tap5 mid4 vss vss nmos_lvt l=20n nfin=1
Np40 tap5 mid4 vdd vdd pmos_lvt l=20n nfin=1
Nn41 vss mid4 vss vss nmos_lvt l=20n nfin=2
Np42 vdd mid4 vdd vdd pmos_lvt l=20n nfin=2
Nn43 vss tap4 vss vss nmos_lvt l=20n nfin=3
Np44 vdd tap4 vdd vdd pmos_lvt l=20n nfin=3
Nn45 mid5 tap5 vss vss nmos_lvt l=20n nfin=1
Np46 mid5 tap5 vdd vdd pmos_lvt l=20n nfin=1
Nn47 tap6 mid5 vss vss nmos_lvt l=20n nfin=1
Np48 tap6 mid5 vdd vdd pmos_lvt l=20n nfin=1
Nn49 vss mid5 vss vss nmos_lvt l=20n nfin=2
Np50 vdd mid5 vdd vdd pmos_lvt l=20n nfin=2
Nn51 vss tap5 vss vss nmos_lvt l=20n nfin=3
Np52 vdd tap5 vdd vdd pmos_lvt l=20n nfin=3
Nn53 mid6 tap6 vss vss nmos_lvt l=20n nfin=1
Np54 mid6 tap6 vdd vdd pmos_lvt l=20n nfin=1
Nn55 tap7 mid6 vss vss nmos_lvt l=20n nfin=1
Np56 tap7 mid6 vdd vdd pmos_lvt l=20n nfin=1
Nn57 vss mid6 vss vss nmos_lvt l=20n nfin=2
Np58 vdd mid6 vdd vdd pmos_lvt l=20n nfin=2
Nn59 vss tap6 vss vss nmos_lvt l=20n nfin=3
Np60 vdd tap6 vdd vdd pmos_lvt l=20n nfin=3
Nn61 mid7 tap7 vss vss nmos_lvt l=20n nfin=1
Np62 mid7 tap7 vdd vdd pmos_lvt l=20n nfin=1
Nn63 tap8 mid7 vss vss nmos_lvt l=20n nfin=1
Np64 tap8 mid7 vdd vdd pmos_lvt l=20n nfin=1
Nn65 vss mid7 vss vss nmos_lvt l=20n nfin=2
Np66 vdd mid7 vdd vdd pmos_lvt l=20n nfin=2
Nn67 vss tap7 vss vss nmos_lvt l=20n nfin=3
Np68 vdd tap7 vdd vdd pmos_lvt l=20n nfin=3
Nn69 mid8 tap8 vss vss nmos_lvt l=20n nfin=1
Np70 mid8 tap8 vdd vdd pmos_lvt l=20n nfin=1
Nn71 tap9 mid8 vss vss nmos_lvt l=20n nfin=1
Np72 tap9 mid8 vdd vdd pmos_lvt l=20n nfin=1
Nn73 vss mid8 vss vss nmos_lvt l=20n nfin=2
Np74 vdd mid8 vdd vdd pmos_lvt l=20n nfin=2
Nn75 vss tap8 vss vss nmos_lvt l=20n nfin=3
Np76 vdd tap8 vdd vdd pmos_lvt l=20n nfin=3
Nn77 mid9 tap9 vss vss nmos_lvt l=20n nfin=1
Np78 mid9 tap9 vdd vdd pmos_lvt l=20n nfin=1
Nn79 tap10 mid9 vss vss nmos_lvt l=20n nfin=1
Np80 tap10 mid9 vdd vdd pmos_lvt l=20n nfin=1
Nn81 vss mid9 vss vss nmos_lvt l=20n nfin=2
Np82 vdd mid9 vdd vdd pmos_lvt l=20n nfin=2
Nn83 vss tap9 vss vss nmos_lvt l=20n nfin=3
Np84 vdd tap9 vdd vdd pmos_lvt l=20n nfin=3
Nn85 mid10 tap10 vss vss nmos_lvt l=20n nfin=1
Np86 mid10 tap10 vdd vdd pmos_lvt l=20n nfin=1
Nn87 tap11 mid10 vss vss nmos_lvt l=20n nfin=1
Np88 tap11 mid10 vdd vdd pmos_lvt l=20n nfin=1
Nn89 vss mid10 vss vss nmos_lvt l=20n nfin=2
Np90 vdd mid10 vdd vdd pmos_lvt l=20n nfin=2
Nn91 vss tap10 vss vss nmos_lvt l=20n nfin=3
Np92 vdd tap10 vdd vdd pmos_lvt l=20n nfin=3
Nn93 mid11 tap11 vss vss nmos_lvt l=20n nfin=1
Np94 mid11 tap11 vdd vdd pmos_lvt l=20n nfin=1
Nn95 tap12 mid11 vss vss nmos_lvt l=20n nfin=1
Np96 tap12 mid11 vdd vdd pmos_lvt l=20n nfin=1
Nn97 vss mid11 vss vss nmos_lvt l=20n nfin=2
Np98 vdd mid11 vdd vdd pmos_lvt l=20n nfin=2
Nn99 vss tap11 vss vss nmos_lvt l=20n nfin=3
Np100 vdd tap11 vdd vdd pmos_lvt l=20n nfin=3
Nn101 mid12 tap12 vss vss nmos_lvt l=20n nfin=1
Np102 mid12 tap12 vdd vdd pmos_lvt l=20n nfin=1
Nn103 tap13 mid12 vss vss nmos_lvt l=20n nfin=1
Np104 tap13 mid12 vdd vdd pmos_lvt l=20n nfin=1
Nn105 vss mid12 vss vss nmos_lvt l=20n nfin=2
Np106 vdd mid12 vdd vdd pmos_lvt l=20n nfin=2
Nn107 vss tap12 vss vss nmos_lvt l=20n nfin=3
Np108 vdd tap12 vdd vdd pmos_lvt l=20n nfin=3
Nn109 mid13 tap13 vss vss nmos_lvt l=20n nfin=1
Np110 mid13 tap13 vdd vdd pmos_lvt l=20n nfin=1
Nn111 tap14 mid13 vss vss nmos_lvt l=20n nfin=1
Np112 tap14 mid13 vdd vdd pmos_lvt l=20n nfin=1
Nn113 vss mid13 vss vss nmos_lvt l=20n nfin=2
Np114 vdd mid13 vdd vdd pmos_lvt l=20n nfin=2
Nn115 vss tap13 vss vss nmos_lvt l=20n nfin=3
Np116 vdd tap13 vdd vdd pmos_lvt l=20n nfin=3
Nn117 mid14 tap14 vss vss nmos_lvt l=20n nfin=1
Np118 mid14 tap14 vdd vdd pmos_lvt l=20n nfin=1
Nn119 tap15 mid14 vss vss nmos_lvt l=20n nfin=1
Np120 tap15 mid14 vdd vdd pmos_lvt l=20n nfin=1
Nn121 vss mid14 vss vss nmos_lvt l=20n nfin=2
Np122 vdd mid14 vdd vdd pmos_lvt l=20n nfin=2
Nn123 vss tap14 vss vss nmos_lvt l=20n nfin=3
Np124 vdd tap14 vdd vdd pmos_lvt l=20n nfin=3
Nn125 mid15 tap15 vss vss nmos_lvt l=20n nfin=1
Np126 mid15 tap15 vdd vdd pmos_lvt l=20n nfin=1
Nn127 tapend mid15 vss vss nmos_lvt l=20n nfin=1
Np128 tapend mid15 vdd vdd pmos_lvt l=20n nfin=1
Nn129 vss mid15 vss vss nmos_lvt l=20n nfin=2
Np130 vdd mid15 vdd vdd pmos_lvt l=20n nfin=2
Nn131 vss tap15 vss vss nmos_lvt l=20n nfin=3
Np132 vdd tap15 vdd vdd pmos_lvt l=20n nfin=3

* chain end load
Nn133 vss tapend vss vss nmos_lvt l=20n nfin=2 $ stands in for the next tap
Np134 vdd tapend vdd vdd pmos_lvt l=20n nfin=2

* code complements
Nn135 code6b code6 vss vss nmos_lvt l=20n nfin=1
Np136 code6b code6 vdd vdd pmos_lvt l=20n nfin=1
Nn137 code5b code5 vss vss nmos_lvt l=20n nfin=1
Np138 code5b code5 vdd vdd pmos_lvt l=20n nfin=1
Nn139 code4b code4 vss vss nmos_lvt l=20n nfin=1
Np140 code4b code4 vdd vdd pmos_lvt l=20n nfin=1
Nn141 code3b code3 vss vss nmos_lvt l=20n nfin=1
Np142 code3b code3 vdd vdd pmos_lvt l=20n nfin=1

* Gray decode to one-hot select
Np143 sel0 code6 sel0_s0 vdd pmos_lvt l=20n nfin=1 $ static select
Np144 sel0_s0 code5 sel0_s1 vdd pmos_lvt l=20n nfin=1
Np145 sel0_s1 code4 sel0_s2 vdd pmos_lvt l=20n nfin=1
Np146 sel0_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn147 sel0 code6 vss vss nmos_lvt l=20n nfin=1
Nn148 sel0 code5 vss vss nmos_lvt l=20n nfin=1
Nn149 sel0 code4 vss vss nmos_lvt l=20n nfin=1
Nn150 sel0 code3 vss vss nmos_lvt l=20n nfin=1
Nn151 sel0b sel0 vss vss nmos_lvt l=20n nfin=1
Np152 sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1
Np153 sel1 code6 sel1_s0 vdd pmos_lvt l=20n nfin=1
Np154 sel1_s0 code5 sel1_s1 vdd pmos_lvt l=20n nfin=1
Np155 sel1_s1 code4 sel1_s2 vdd pmos_lvt l=20n nfin=1
Np156 sel1_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn157 sel1 code6 vss vss nmos_lvt l=20n nfin=1
Nn158 sel1 code5 vss vss nmos_lvt l=20n nfin=1
Nn159 sel1 code4 vss vss nmos_lvt l=20n nfin=1
Nn160 sel1 code3b vss vss nmos_lvt l=20n nfin=1
Nn161 sel1b sel1 vss vss nmos_lvt l=20n nfin=1
Np162 sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1
Np163 sel2 code6 sel2_s0 vdd pmos_lvt l=20n nfin=1
Np164 sel2_s0 code5 sel2_s1 vdd pmos_lvt l=20n nfin=1
Np165 sel2_s1 code4b sel2_s2 vdd pmos_lvt l=20n nfin=1
Np166 sel2_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn167 sel2 code6 vss vss nmos_lvt l=20n nfin=1
Nn168 sel2 code5 vss vss nmos_lvt l=20n nfin=1
Nn169 sel2 code4b vss vss nmos_lvt l=20n nfin=1
Nn170 sel2 code3b vss vss nmos_lvt l=20n nfin=1
Nn171 sel2b sel2 vss vss nmos_lvt l=20n nfin=1
Np172 sel2b sel2 vdd vdd pmos_lvt l=20n nfin=1
Np173 sel3 code6 sel3_s0 vdd pmos_lvt l=20n nfin=1
Np174 sel3_s0 code5 sel3_s1 vdd pmos_lvt l=20n nfin=1
Np175 sel3_s1 code4b sel3_s2 vdd pmos_lvt l=20n nfin=1
Np176 sel3_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn177 sel3 code6 vss vss nmos_lvt l=20n nfin=1
Nn178 sel3 code5 vss vss nmos_lvt l=20n nfin=1
Nn179 sel3 code4b vss vss nmos_lvt l=20n nfin=1
Nn180 sel3 code3 vss vss nmos_lvt l=20n nfin=1
Nn181 sel3b sel3 vss vss nmos_lvt l=20n nfin=1
Np182 sel3b sel3 vdd vdd pmos_lvt l=20n nfin=1
Np183 sel4 code6 sel4_s0 vdd pmos_lvt l=20n nfin=1
Np184 sel4_s0 code5b sel4_s1 vdd pmos_lvt l=20n nfin=1
Np185 sel4_s1 code4b sel4_s2 vdd pmos_lvt l=20n nfin=1
Np186 sel4_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn187 sel4 code6 vss vss nmos_lvt l=20n nfin=1
Nn188 sel4 code5b vss vss nmos_lvt l=20n nfin=1
Nn189 sel4 code4b vss vss nmos_lvt l=20n nfin=1
Nn190 sel4 code3 vss vss nmos_lvt l=20n nfin=1
Nn191 sel4b sel4 vss vss nmos_lvt l=20n nfin=1
Np192 sel4b sel4 vdd vdd pmos_lvt l=20n nfin=1
Np193 sel5 code6 sel5_s0 vdd pmos_lvt l=20n nfin=1
Np194 sel5_s0 code5b sel5_s1 vdd pmos_lvt l=20n nfin=1
Np195 sel5_s1 code4b sel5_s2 vdd pmos_lvt l=20n nfin=1
Np196 sel5_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn197 sel5 code6 vss vss nmos_lvt l=20n nfin=1
Nn198 sel5 code5b vss vss nmos_lvt l=20n nfin=1
Nn199 sel5 code4b vss vss nmos_lvt l=20n nfin=1
Nn200 sel5 code3b vss vss nmos_lvt l=20n nfin=1
Nn201 sel5b sel5 vss vss nmos_lvt l=20n nfin=1
Np202 sel5b sel5 vdd vdd pmos_lvt l=20n nfin=1
Np203 sel6 code6 sel6_s0 vdd pmos_lvt l=20n nfin=1
Np204 sel6_s0 code5b sel6_s1 vdd pmos_lvt l=20n nfin=1
Np205 sel6_s1 code4 sel6_s2 vdd pmos_lvt l=20n nfin=1
Np206 sel6_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn207 sel6 code6 vss vss nmos_lvt l=20n nfin=1
Nn208 sel6 code5b vss vss nmos_lvt l=20n nfin=1
Nn209 sel6 code4 vss vss nmos_lvt l=20n nfin=1
Nn210 sel6 code3b vss vss nmos_lvt l=20n nfin=1
Nn211 sel6b sel6 vss vss nmos_lvt l=20n nfin=1
Np212 sel6b sel6 vdd vdd pmos_lvt l=20n nfin=1
Np213 sel7 code6 sel7_s0 vdd pmos_lvt l=20n nfin=1
Np214 sel7_s0 code5b sel7_s1 vdd pmos_lvt l=20n nfin=1
Np215 sel7_s1 code4 sel7_s2 vdd pmos_lvt l=20n nfin=1
Np216 sel7_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn217 sel7 code6 vss vss nmos_lvt l=20n nfin=1
Nn218 sel7 code5b vss vss nmos_lvt l=20n nfin=1
Nn219 sel7 code4 vss vss nmos_lvt l=20n nfin=1
Nn220 sel7 code3 vss vss nmos_lvt l=20n nfin=1
Nn221 sel7b sel7 vss vss nmos_lvt l=20n nfin=1
Np222 sel7b sel7 vdd vdd pmos_lvt l=20n nfin=1
Np223 sel8 code6b sel8_s0 vdd pmos_lvt l=20n nfin=1
Np224 sel8_s0 code5b sel8_s1 vdd pmos_lvt l=20n nfin=1
Np225 sel8_s1 code4 sel8_s2 vdd pmos_lvt l=20n nfin=1
Np226 sel8_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn227 sel8 code6b vss vss nmos_lvt l=20n nfin=1
Nn228 sel8 code5b vss vss nmos_lvt l=20n nfin=1
Nn229 sel8 code4 vss vss nmos_lvt l=20n nfin=1
Nn230 sel8 code3 vss vss nmos_lvt l=20n nfin=1
Nn231 sel8b sel8 vss vss nmos_lvt l=20n nfin=1
Np232 sel8b sel8 vdd vdd pmos_lvt l=20n nfin=1
Np233 sel9 code6b sel9_s0 vdd pmos_lvt l=20n nfin=1
Np234 sel9_s0 code5b sel9_s1 vdd pmos_lvt l=20n nfin=1
Np235 sel9_s1 code4 sel9_s2 vdd pmos_lvt l=20n nfin=1
Np236 sel9_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn237 sel9 code6b vss vss nmos_lvt l=20n nfin=1
Nn238 sel9 code5b vss vss nmos_lvt l=20n nfin=1
Nn239 sel9 code4 vss vss nmos_lvt l=20n nfin=1
Nn240 sel9 code3b vss vss nmos_lvt l=20n nfin=1
Nn241 sel9b sel9 vss vss nmos_lvt l=20n nfin=1
Np242 sel9b sel9 vdd vdd pmos_lvt l=20n nfin=1
Np243 sel10 code6b sel10_s0 vdd pmos_lvt l=20n nfin=1
Np244 sel10_s0 code5b sel10_s1 vdd pmos_lvt l=20n nfin=1
Np245 sel10_s1 code4b sel10_s2 vdd pmos_lvt l=20n nfin=1
Np246 sel10_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn247 sel10 code6b vss vss nmos_lvt l=20n nfin=1
Nn248 sel10 code5b vss vss nmos_lvt l=20n nfin=1
Nn249 sel10 code4b vss vss nmos_lvt l=20n nfin=1
Nn250 sel10 code3b vss vss nmos_lvt l=20n nfin=1
Nn251 sel10b sel10 vss vss nmos_lvt l=20n nfin=1
Np252 sel10b sel10 vdd vdd pmos_lvt l=20n nfin=1
Np253 sel11 code6b sel11_s0 vdd pmos_lvt l=20n nfin=1
Np254 sel11_s0 code5b sel11_s1 vdd pmos_lvt l=20n nfin=1
Np255 sel11_s1 code4b sel11_s2 vdd pmos_lvt l=20n nfin=1
Np256 sel11_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn257 sel11 code6b vss vss nmos_lvt l=20n nfin=1
Nn258 sel11 code5b vss vss nmos_lvt l=20n nfin=1
Nn259 sel11 code4b vss vss nmos_lvt l=20n nfin=1
Nn260 sel11 code3 vss vss nmos_lvt l=20n nfin=1
Nn261 sel11b sel11 vss vss nmos_lvt l=20n nfin=1
Np262 sel11b sel11 vdd vdd pmos_lvt l=20n nfin=1
Np263 sel12 code6b sel12_s0 vdd pmos_lvt l=20n nfin=1
Np264 sel12_s0 code5 sel12_s1 vdd pmos_lvt l=20n nfin=1
Np265 sel12_s1 code4b sel12_s2 vdd pmos_lvt l=20n nfin=1
Np266 sel12_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn267 sel12 code6b vss vss nmos_lvt l=20n nfin=1
Nn268 sel12 code5 vss vss nmos_lvt l=20n nfin=1
Nn269 sel12 code4b vss vss nmos_lvt l=20n nfin=1
Nn270 sel12 code3 vss vss nmos_lvt l=20n nfin=1
Nn271 sel12b sel12 vss vss nmos_lvt l=20n nfin=1
Np272 sel12b sel12 vdd vdd pmos_lvt l=20n nfin=1
Np273 sel13 code6b sel13_s0 vdd pmos_lvt l=20n nfin=1
Np274 sel13_s0 code5 sel13_s1 vdd pmos_lvt l=20n nfin=1
Np275 sel13_s1 code4b sel13_s2 vdd pmos_lvt l=20n nfin=1
Np276 sel13_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn277 sel13 code6b vss vss nmos_lvt l=20n nfin=1
Nn278 sel13 code5 vss vss nmos_lvt l=20n nfin=1
Nn279 sel13 code4b vss vss nmos_lvt l=20n nfin=1
Nn280 sel13 code3b vss vss nmos_lvt l=20n nfin=1
Nn281 sel13b sel13 vss vss nmos_lvt l=20n nfin=1
Np282 sel13b sel13 vdd vdd pmos_lvt l=20n nfin=1
Np283 sel14 code6b sel14_s0 vdd pmos_lvt l=20n nfin=1
Np284 sel14_s0 code5 sel14_s1 vdd pmos_lvt l=20n nfin=1
Np285 sel14_s1 code4 sel14_s2 vdd pmos_lvt l=20n nfin=1
Np286 sel14_s2 code3b vdd vdd pmos_lvt l=20n nfin=1
Nn287 sel14 code6b vss vss nmos_lvt l=20n nfin=1
Nn288 sel14 code5 vss vss nmos_lvt l=20n nfin=1
Nn289 sel14 code4 vss vss nmos_lvt l=20n nfin=1
Nn290 sel14 code3b vss vss nmos_lvt l=20n nfin=1
Nn291 sel14b sel14 vss vss nmos_lvt l=20n nfin=1
Np292 sel14b sel14 vdd vdd pmos_lvt l=20n nfin=1
Np293 sel15 code6b sel15_s0 vdd pmos_lvt l=20n nfin=1
Np294 sel15_s0 code5 sel15_s1 vdd pmos_lvt l=20n nfin=1
Np295 sel15_s1 code4 sel15_s2 vdd pmos_lvt l=20n nfin=1
Np296 sel15_s2 code3 vdd vdd pmos_lvt l=20n nfin=1
Nn297 sel15 code6b vss vss nmos_lvt l=20n nfin=1
Nn298 sel15 code5 vss vss nmos_lvt l=20n nfin=1
Nn299 sel15 code4 vss vss nmos_lvt l=20n nfin=1
Nn300 sel15 code3 vss vss nmos_lvt l=20n nfin=1
Nn301 sel15b sel15 vss vss nmos_lvt l=20n nfin=1
Np302 sel15b sel15 vdd vdd pmos_lvt l=20n nfin=1

* tap select
* One pass gate a tap onto a shared node gives every tap the same path, where a
* gate tree would add a different stack position to each tap.
Nn303 muxout sel0 tap0 vss nmos_lvt l=20n nfin=1 $ 1 fin each side
Np304 muxout sel0b tap0 vdd pmos_lvt l=20n nfin=1
Nn305 muxout sel1 tap1 vss nmos_lvt l=20n nfin=1
Np306 muxout sel1b tap1 vdd pmos_lvt l=20n nfin=1
Nn307 muxout sel2 tap2 vss nmos_lvt l=20n nfin=1
Np308 muxout sel2b tap2 vdd pmos_lvt l=20n nfin=1
Nn309 muxout sel3 tap3 vss nmos_lvt l=20n nfin=1
Np310 muxout sel3b tap3 vdd pmos_lvt l=20n nfin=1
Nn311 muxout sel4 tap4 vss nmos_lvt l=20n nfin=1
Np312 muxout sel4b tap4 vdd pmos_lvt l=20n nfin=1
Nn313 muxout sel5 tap5 vss nmos_lvt l=20n nfin=1
Np314 muxout sel5b tap5 vdd pmos_lvt l=20n nfin=1
Nn315 muxout sel6 tap6 vss nmos_lvt l=20n nfin=1
Np316 muxout sel6b tap6 vdd pmos_lvt l=20n nfin=1
Nn317 muxout sel7 tap7 vss nmos_lvt l=20n nfin=1
Np318 muxout sel7b tap7 vdd pmos_lvt l=20n nfin=1
Nn319 muxout sel8 tap8 vss nmos_lvt l=20n nfin=1
Np320 muxout sel8b tap8 vdd pmos_lvt l=20n nfin=1
Nn321 muxout sel9 tap9 vss nmos_lvt l=20n nfin=1
Np322 muxout sel9b tap9 vdd pmos_lvt l=20n nfin=1
Nn323 muxout sel10 tap10 vss nmos_lvt l=20n nfin=1
Np324 muxout sel10b tap10 vdd pmos_lvt l=20n nfin=1
Nn325 muxout sel11 tap11 vss nmos_lvt l=20n nfin=1
Np326 muxout sel11b tap11 vdd pmos_lvt l=20n nfin=1
Nn327 muxout sel12 tap12 vss nmos_lvt l=20n nfin=1
Np328 muxout sel12b tap12 vdd pmos_lvt l=20n nfin=1
Nn329 muxout sel13 tap13 vss nmos_lvt l=20n nfin=1
Np330 muxout sel13b tap13 vdd pmos_lvt l=20n nfin=1
Nn331 muxout sel14 tap14 vss nmos_lvt l=20n nfin=1
Np332 muxout sel14b tap14 vdd pmos_lvt l=20n nfin=1
Nn333 muxout sel15 tap15 vss nmos_lvt l=20n nfin=1
Np334 muxout sel15b tap15 vdd pmos_lvt l=20n nfin=1

* fine stage
Nn335 fine muxout vss vss nmos_lvt l=20n nfin=3 $ 3 fins: sets the fine step near an eighth of a tap
Np336 fine muxout vdd vdd pmos_lvt l=20n nfin=3
* Each unit is an NMOS and a PMOS gate load, as on the taps, behind a pass gate,
* so both edges see the same step and the step tracks the tap over corners.
Nn337 code0_off code0 vss vss nmos_lvt l=20n nfin=1
Np338 code0_off code0 vdd vdd pmos_lvt l=20n nfin=1
Nn339 code0_load0 code0 fine vss nmos_lvt l=20n nfin=1 $ 1 fin each side
Np340 code0_load0 code0_off fine vdd pmos_lvt l=20n nfin=1
Nn341 code0_load0 code0_off vss vss nmos_lvt l=20n nfin=1 $ holds an unused load low, so it never floats
Nn342 vss code0_load0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a unit is about an eighth of a tap load
Np343 vdd code0_load0 vdd vdd pmos_lvt l=20n nfin=2
Nn344 code1_off code1 vss vss nmos_lvt l=20n nfin=1
Np345 code1_off code1 vdd vdd pmos_lvt l=20n nfin=1
Nn346 code1_load0 code1 fine vss nmos_lvt l=20n nfin=1
Np347 code1_load0 code1_off fine vdd pmos_lvt l=20n nfin=1
Nn348 code1_load0 code1_off vss vss nmos_lvt l=20n nfin=1
Nn349 vss code1_load0 vss vss nmos_lvt l=20n nfin=2
Np350 vdd code1_load0 vdd vdd pmos_lvt l=20n nfin=2
Nn351 code1_load1 code1 fine vss nmos_lvt l=20n nfin=1
Np352 code1_load1 code1_off fine vdd pmos_lvt l=20n nfin=1
Nn353 code1_load1 code1_off vss vss nmos_lvt l=20n nfin=1
Nn354 vss code1_load1 vss vss nmos_lvt l=20n nfin=2
Np355 vdd code1_load1 vdd vdd pmos_lvt l=20n nfin=2
Nn356 code2_off code2 vss vss nmos_lvt l=20n nfin=1
Np357 code2_off code2 vdd vdd pmos_lvt l=20n nfin=1
Nn358 code2_load0 code2 fine vss nmos_lvt l=20n nfin=1
Np359 code2_load0 code2_off fine vdd pmos_lvt l=20n nfin=1
Nn360 code2_load0 code2_off vss vss nmos_lvt l=20n nfin=1
Nn361 vss code2_load0 vss vss nmos_lvt l=20n nfin=2
Np362 vdd code2_load0 vdd vdd pmos_lvt l=20n nfin=2
Nn363 code2_load1 code2 fine vss nmos_lvt l=20n nfin=1
Np364 code2_load1 code2_off fine vdd pmos_lvt l=20n nfin=1
Nn365 code2_load1 code2_off vss vss nmos_lvt l=20n nfin=1
Nn366 vss code2_load1 vss vss nmos_lvt l=20n nfin=2
Np367 vdd code2_load1 vdd vdd pmos_lvt l=20n nfin=2
Nn368 code2_load2 code2 fine vss nmos_lvt l=20n nfin=1
Np369 code2_load2 code2_off fine vdd pmos_lvt l=20n nfin=1
Nn370 code2_load2 code2_off vss vss nmos_lvt l=20n nfin=1
Nn371 vss code2_load2 vss vss nmos_lvt l=20n nfin=2
Np372 vdd code2_load2 vdd vdd pmos_lvt l=20n nfin=2
Nn373 code2_load3 code2 fine vss nmos_lvt l=20n nfin=1
Np374 code2_load3 code2_off fine vdd pmos_lvt l=20n nfin=1
Nn375 code2_load3 code2_off vss vss nmos_lvt l=20n nfin=1
Nn376 vss code2_load3 vss vss nmos_lvt l=20n nfin=2
Np377 vdd code2_load3 vdd vdd pmos_lvt l=20n nfin=2
* eighth unit, held off so the node sees eight pass gates on every code
Nn378 spare_load vss fine vss nmos_lvt l=20n nfin=1
Np379 spare_load vdd fine vdd pmos_lvt l=20n nfin=1
Nn380 spare_load vdd vss vss nmos_lvt l=20n nfin=1
Nn381 vss spare_load vss vss nmos_lvt l=20n nfin=2
Np382 vdd spare_load vdd vdd pmos_lvt l=20n nfin=2

* phase split
Nn383 splitb vdd fine vss nmos_lvt l=20n nfin=1 $ pass gate matches one inverter delay
Np384 splitb vss fine vdd pmos_lvt l=20n nfin=1
Nn385 out splitb vss vss nmos_lvt l=20n nfin=4 $ drives the 8-fin rx_clkbuf input
Np386 out splitb vdd vdd pmos_lvt l=20n nfin=4
Nn387 split fine vss vss nmos_lvt l=20n nfin=1
Np388 split fine vdd vdd pmos_lvt l=20n nfin=1
Nn389 outb split vss vss nmos_lvt l=20n nfin=4
Np390 outb split vdd vdd pmos_lvt l=20n nfin=4

* local net loads
Cinb inb vss {0.15f*cscale*wscale}
Ctap0 tap0 vss {0.15f*cscale*wscale}
Cmid0 mid0 vss {0.15f*cscale*wscale}
Ctap1 tap1 vss {0.15f*cscale*wscale}
Cmid1 mid1 vss {0.15f*cscale*wscale}
Ctap2 tap2 vss {0.15f*cscale*wscale}
Cmid2 mid2 vss {0.15f*cscale*wscale}
Ctap3 tap3 vss {0.15f*cscale*wscale}
Cmid3 mid3 vss {0.15f*cscale*wscale}
Ctap4 tap4 vss {0.15f*cscale*wscale}
Cmid4 mid4 vss {0.15f*cscale*wscale}
Ctap5 tap5 vss {0.15f*cscale*wscale}
Cmid5 mid5 vss {0.15f*cscale*wscale}
Ctap6 tap6 vss {0.15f*cscale*wscale}
Cmid6 mid6 vss {0.15f*cscale*wscale}
Ctap7 tap7 vss {0.15f*cscale*wscale}
Cmid7 mid7 vss {0.15f*cscale*wscale}
Ctap8 tap8 vss {0.15f*cscale*wscale}
Cmid8 mid8 vss {0.15f*cscale*wscale}
Ctap9 tap9 vss {0.15f*cscale*wscale}
Cmid9 mid9 vss {0.15f*cscale*wscale}
Ctap10 tap10 vss {0.15f*cscale*wscale}
Cmid10 mid10 vss {0.15f*cscale*wscale}
Ctap11 tap11 vss {0.15f*cscale*wscale}
Cmid11 mid11 vss {0.15f*cscale*wscale}
Ctap12 tap12 vss {0.15f*cscale*wscale}
Cmid12 mid12 vss {0.15f*cscale*wscale}
Ctap13 tap13 vss {0.15f*cscale*wscale}
Cmid13 mid13 vss {0.15f*cscale*wscale}
Ctap14 tap14 vss {0.15f*cscale*wscale}
Cmid14 mid14 vss {0.15f*cscale*wscale}
Ctap15 tap15 vss {0.15f*cscale*wscale}
Cmid15 mid15 vss {0.15f*cscale*wscale}
Ctapend tapend vss {0.15f*cscale*wscale}
Ccode6b code6b vss {0.15f*cscale*wscale}
Ccode5b code5b vss {0.15f*cscale*wscale}
Ccode4b code4b vss {0.15f*cscale*wscale}
Ccode3b code3b vss {0.15f*cscale*wscale}
Csel0 sel0 vss {0.15f*cscale*wscale}
Csel0_s0 sel0_s0 vss {0.15f*cscale*wscale}
Csel0_s1 sel0_s1 vss {0.15f*cscale*wscale}
Csel0_s2 sel0_s2 vss {0.15f*cscale*wscale}
Csel0b sel0b vss {0.15f*cscale*wscale}
Csel1 sel1 vss {0.15f*cscale*wscale}
Csel1_s0 sel1_s0 vss {0.15f*cscale*wscale}
Csel1_s1 sel1_s1 vss {0.15f*cscale*wscale}
Csel1_s2 sel1_s2 vss {0.15f*cscale*wscale}
Csel1b sel1b vss {0.15f*cscale*wscale}
Csel2 sel2 vss {0.15f*cscale*wscale}
Csel2_s0 sel2_s0 vss {0.15f*cscale*wscale}
Csel2_s1 sel2_s1 vss {0.15f*cscale*wscale}
Csel2_s2 sel2_s2 vss {0.15f*cscale*wscale}
Csel2b sel2b vss {0.15f*cscale*wscale}
Csel3 sel3 vss {0.15f*cscale*wscale}
Csel3_s0 sel3_s0 vss {0.15f*cscale*wscale}
Csel3_s1 sel3_s1 vss {0.15f*cscale*wscale}
Csel3_s2 sel3_s2 vss {0.15f*cscale*wscale}
Csel3b sel3b vss {0.15f*cscale*wscale}
Csel4 sel4 vss {0.15f*cscale*wscale}
Csel4_s0 sel4_s0 vss {0.15f*cscale*wscale}
Csel4_s1 sel4_s1 vss {0.15f*cscale*wscale}
Csel4_s2 sel4_s2 vss {0.15f*cscale*wscale}
Csel4b sel4b vss {0.15f*cscale*wscale}
Csel5 sel5 vss {0.15f*cscale*wscale}
Csel5_s0 sel5_s0 vss {0.15f*cscale*wscale}
Csel5_s1 sel5_s1 vss {0.15f*cscale*wscale}
Csel5_s2 sel5_s2 vss {0.15f*cscale*wscale}
Csel5b sel5b vss {0.15f*cscale*wscale}
Csel6 sel6 vss {0.15f*cscale*wscale}
Csel6_s0 sel6_s0 vss {0.15f*cscale*wscale}
Csel6_s1 sel6_s1 vss {0.15f*cscale*wscale}
Csel6_s2 sel6_s2 vss {0.15f*cscale*wscale}
Csel6b sel6b vss {0.15f*cscale*wscale}
Csel7 sel7 vss {0.15f*cscale*wscale}
Csel7_s0 sel7_s0 vss {0.15f*cscale*wscale}
Csel7_s1 sel7_s1 vss {0.15f*cscale*wscale}
Csel7_s2 sel7_s2 vss {0.15f*cscale*wscale}
Csel7b sel7b vss {0.15f*cscale*wscale}
Csel8 sel8 vss {0.15f*cscale*wscale}
Csel8_s0 sel8_s0 vss {0.15f*cscale*wscale}
Csel8_s1 sel8_s1 vss {0.15f*cscale*wscale}
Csel8_s2 sel8_s2 vss {0.15f*cscale*wscale}
Csel8b sel8b vss {0.15f*cscale*wscale}
Csel9 sel9 vss {0.15f*cscale*wscale}
Csel9_s0 sel9_s0 vss {0.15f*cscale*wscale}
Csel9_s1 sel9_s1 vss {0.15f*cscale*wscale}
Csel9_s2 sel9_s2 vss {0.15f*cscale*wscale}
Csel9b sel9b vss {0.15f*cscale*wscale}
Csel10 sel10 vss {0.15f*cscale*wscale}
Csel10_s0 sel10_s0 vss {0.15f*cscale*wscale}
Csel10_s1 sel10_s1 vss {0.15f*cscale*wscale}
Csel10_s2 sel10_s2 vss {0.15f*cscale*wscale}
Csel10b sel10b vss {0.15f*cscale*wscale}
Csel11 sel11 vss {0.15f*cscale*wscale}
Csel11_s0 sel11_s0 vss {0.15f*cscale*wscale}
Csel11_s1 sel11_s1 vss {0.15f*cscale*wscale}
Csel11_s2 sel11_s2 vss {0.15f*cscale*wscale}
Csel11b sel11b vss {0.15f*cscale*wscale}
Csel12 sel12 vss {0.15f*cscale*wscale}
Csel12_s0 sel12_s0 vss {0.15f*cscale*wscale}
Csel12_s1 sel12_s1 vss {0.15f*cscale*wscale}
Csel12_s2 sel12_s2 vss {0.15f*cscale*wscale}
Csel12b sel12b vss {0.15f*cscale*wscale}
Csel13 sel13 vss {0.15f*cscale*wscale}
Csel13_s0 sel13_s0 vss {0.15f*cscale*wscale}
Csel13_s1 sel13_s1 vss {0.15f*cscale*wscale}
Csel13_s2 sel13_s2 vss {0.15f*cscale*wscale}
Csel13b sel13b vss {0.15f*cscale*wscale}
Csel14 sel14 vss {0.15f*cscale*wscale}
Csel14_s0 sel14_s0 vss {0.15f*cscale*wscale}
Csel14_s1 sel14_s1 vss {0.15f*cscale*wscale}
Csel14_s2 sel14_s2 vss {0.15f*cscale*wscale}
Csel14b sel14b vss {0.15f*cscale*wscale}
Csel15 sel15 vss {0.15f*cscale*wscale}
Csel15_s0 sel15_s0 vss {0.15f*cscale*wscale}
Csel15_s1 sel15_s1 vss {0.15f*cscale*wscale}
Csel15_s2 sel15_s2 vss {0.15f*cscale*wscale}
Csel15b sel15b vss {0.15f*cscale*wscale}
Cmuxout muxout vss {0.15f*cscale*wscale}
Cfine fine vss {0.15f*cscale*wscale}
Ccode0_off code0_off vss {0.15f*cscale*wscale}
Ccode0_load0 code0_load0 vss {0.15f*cscale*wscale}
Ccode1_off code1_off vss {0.15f*cscale*wscale}
Ccode1_load0 code1_load0 vss {0.15f*cscale*wscale}
Ccode1_load1 code1_load1 vss {0.15f*cscale*wscale}
Ccode2_off code2_off vss {0.15f*cscale*wscale}
Ccode2_load0 code2_load0 vss {0.15f*cscale*wscale}
Ccode2_load1 code2_load1 vss {0.15f*cscale*wscale}
Ccode2_load2 code2_load2 vss {0.15f*cscale*wscale}
Ccode2_load3 code2_load3 vss {0.15f*cscale*wscale}
Cspare_load spare_load vss {0.15f*cscale*wscale}
Csplitb splitb vss {0.15f*cscale*wscale}
Csplit split vss {0.15f*cscale*wscale}
.ends rx_dlyline
