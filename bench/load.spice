* Bond wire and lossy line
* Q of 20 at 1 GHz gives 0.31 ohm in series with 1 nH
.subckt bondwire PAD PKG
lbw PAD bw1 1n
rbw bw1 PKG 0.31
.ends bondwire

* One 50 ps section of the 50 ohm line. The R||L ladder makes the series
* resistance rise as sqrt(f), 1.15 ohm at 1 GHz, so ten sections lose 1 dB there.
* The ladder adds about 1.1 nH of internal inductance at low frequency, so the
* outer inductance is 2.3 nH to keep 50 ohm from 100 MHz to 1 GHz.
.subckt linecell A B
rdc A s0 0.1
rs1 s0 s1 0.4412
ls1 s0 s1 0.8778n
rs2 s1 s2 0.1205
ls2 s1 s2 0.0600n
rs3 s2 s3 1.1331
ls3 s2 s3 0.1409n
rs4 s3 s4 1.5515
ls4 s3 s4 0.0482n
lext s4 B 2.3n
cl B 0 1p
.ends linecell

* Ten sections, 0.5 ns
.subckt line A B
x1 A n1 linecell
x2 n1 n2 linecell
x3 n2 n3 linecell
x4 n3 n4 linecell
x5 n4 n5 linecell
x6 n5 n6 linecell
x7 n6 n7 linecell
x8 n7 n8 linecell
x9 n8 n9 linecell
x10 n9 B linecell
.ends line
