* mix_bias rig, the core as load

* coils of Q 10 at 2.44 GHz
.param lcoil=8n q=10 w0={2*3.14159265*2.44e9}

* supplies, split to read each branch
vcore vdda 0 {vdd}
vbias vddb 0 {vdd}
vtp vtp 0 {vdd}
vtn vtn 0 {vdd}

* RF and LO ports quiet through 50 ohm
rsrf rfin 0 50
rslop lop 0 50
rslon lon 0 50
lin rfin nlin {lcoil}
rlin nlin 0 {w0*lcoil/q}
lp vtp nlp {lcoil}
rlp nlp tp {w0*lcoil/q}
ln vtn nln {lcoil}
rln nln tn {w0*lcoil/q}

xbias en fc vb1 vb2 vbp vlocm ibl vddb 0 mix_bias
xcore rfin tp tn sp sn gp gn lop lon ifp ifn vb1 vb2 vbp vlocm fc vdda 0 mix_core
cifp ifp 0 0.4p
cifn ifn 0 0.4p
