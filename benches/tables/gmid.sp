* gm/ID sweep of one device type at four lengths
.include corner.spice
.param polarity=@sign@

* GATE DRIVES
vga ga 0 dc 0 ac 1
vgb gb 0 dc 0

* LENGTH 1
vgx1 ga ga1 0
vda1 da1 0 dc {0.9*polarity}
xa1 da1 ga1 0 0 sky130_fd_pr__@device@ w=5 l=@len1@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdb1 db1 0 dc {0.9*polarity} ac 1
xb1 db1 gb 0 0 sky130_fd_pr__@device@ w=5 l=@len1@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LENGTH 2
vgx2 ga ga2 0
vda2 da2 0 dc {0.9*polarity}
xa2 da2 ga2 0 0 sky130_fd_pr__@device@ w=5 l=@len2@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdb2 db2 0 dc {0.9*polarity} ac 1
xb2 db2 gb 0 0 sky130_fd_pr__@device@ w=5 l=@len2@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LENGTH 3
vgx3 ga ga3 0
vda3 da3 0 dc {0.9*polarity}
xa3 da3 ga3 0 0 sky130_fd_pr__@device@ w=5 l=@len3@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdb3 db3 0 dc {0.9*polarity} ac 1
xb3 db3 gb 0 0 sky130_fd_pr__@device@ w=5 l=@len3@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LENGTH 4
vgx4 ga ga4 0
vda4 da4 0 dc {0.9*polarity}
xa4 da4 ga4 0 0 sky130_fd_pr__@device@ w=5 l=@len4@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdb4 db4 0 dc {0.9*polarity} ac 1
xb4 db4 gb 0 0 sky130_fd_pr__@device@ w=5 l=@len4@ nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
* The a copies see the gate drive and give gm and cgg, the b copies see the
* drain drive and give gds. 1 MHz keeps the real parts free of charge current.
let freq = 1e6
let step = 0
while step <= 36
  let vgs = step*0.05
  let vg = @sign@*vgs
  alter vga dc = $&vg
  alter vgb dc = $&vg
  ac lin 1 1e6 1e6
  * LENGTH 1
  let id = abs(@m.xa1.msky130_fd_pr__@device@[id])
  let vdsat = abs(@m.xa1.msky130_fd_pr__@device@[vdsat])
  let gm = abs(real(i(vda1)))
  let gds = abs(real(i(vdb1)))
  let cgg = abs(imag(i(vgx1)))/(2*pi*freq)
  echo "@device@ @len1@ $&vgs $&id $&gm $&gds $&cgg $&vdsat" >> gmid_raw.txt

  * LENGTH 2
  let id = abs(@m.xa2.msky130_fd_pr__@device@[id])
  let vdsat = abs(@m.xa2.msky130_fd_pr__@device@[vdsat])
  let gm = abs(real(i(vda2)))
  let gds = abs(real(i(vdb2)))
  let cgg = abs(imag(i(vgx2)))/(2*pi*freq)
  echo "@device@ @len2@ $&vgs $&id $&gm $&gds $&cgg $&vdsat" >> gmid_raw.txt

  * LENGTH 3
  let id = abs(@m.xa3.msky130_fd_pr__@device@[id])
  let vdsat = abs(@m.xa3.msky130_fd_pr__@device@[vdsat])
  let gm = abs(real(i(vda3)))
  let gds = abs(real(i(vdb3)))
  let cgg = abs(imag(i(vgx3)))/(2*pi*freq)
  echo "@device@ @len3@ $&vgs $&id $&gm $&gds $&cgg $&vdsat" >> gmid_raw.txt

  * LENGTH 4
  let id = abs(@m.xa4.msky130_fd_pr__@device@[id])
  let vdsat = abs(@m.xa4.msky130_fd_pr__@device@[vdsat])
  let gm = abs(real(i(vda4)))
  let gds = abs(real(i(vdb4)))
  let cgg = abs(imag(i(vgx4)))/(2*pi*freq)
  echo "@device@ @len4@ $&vgs $&id $&gm $&gds $&cgg $&vdsat" >> gmid_raw.txt

  destroy all
  let step = step + 1
end
quit
.endc
.end
