* Behavioural output buffer
.subckt outbuf vdd vss inp inn dccen out outb params: rout=200

* Differential slicer
Bout outi vss V = 0.5*v(vdd,vss)*(1 + tanh((v(inp,vss) - v(inn,vss))/(0.1*v(vdd,vss))))
Boutb outbi vss V = 0.5*v(vdd,vss)*(1 - tanh((v(inp,vss) - v(inn,vss))/(0.1*v(vdd,vss))))

* Driver resistance
Rout outi out {rout}
Routb outbi outb {rout}

* Input load
Cinp inp vss {0.5f*cscale}
Cinn inn vss {0.5f*cscale}
.ends outbuf
