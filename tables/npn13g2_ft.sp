npn13G2 fT and gm against collector current

* the base sits at 0 V with the AC drive, the collector is held at vcb and the
* emitter is fed from a current source shorted to ground for AC
.param unit=100u

* vcb = 0.5 V
vbn1 bn1 0 dc 0 ac 1
vcn1 cn1 0 dc 0.5
ien1 en1 0 dc {unit*1}
cen1 en1 0 1
xqn1 cn1 bn1 en1 0 npn13G2 Nx=1

vbn2 bn2 0 dc 0 ac 1
vcn2 cn2 0 dc 0.5
ien2 en2 0 dc {unit*2}
cen2 en2 0 1
xqn2 cn2 bn2 en2 0 npn13G2 Nx=2

vbn4 bn4 0 dc 0 ac 1
vcn4 cn4 0 dc 0.5
ien4 en4 0 dc {unit*4}
cen4 en4 0 1
xqn4 cn4 bn4 en4 0 npn13G2 Nx=4

vbn8 bn8 0 dc 0 ac 1
vcn8 cn8 0 dc 0.5
ien8 en8 0 dc {unit*8}
cen8 en8 0 1
xqn8 cn8 bn8 en8 0 npn13G2 Nx=8

* vcb = 0 V
vbz1 bz1 0 dc 0 ac 1
vcz1 cz1 0 dc 0
iez1 ez1 0 dc {unit*1}
cez1 ez1 0 1
xqz1 cz1 bz1 ez1 0 npn13G2 Nx=1

vbz2 bz2 0 dc 0 ac 1
vcz2 cz2 0 dc 0
iez2 ez2 0 dc {unit*2}
cez2 ez2 0 1
xqz2 cz2 bz2 ez2 0 npn13G2 Nx=2

vbz4 bz4 0 dc 0 ac 1
vcz4 cz4 0 dc 0
iez4 ez4 0 dc {unit*4}
cez4 ez4 0 1
xqz4 cz4 bz4 ez4 0 npn13G2 Nx=4

vbz8 bz8 0 dc 0 ac 1
vcz8 cz8 0 dc 0
iez8 ez8 0 dc {unit*8}
cez8 ez8 0 1
xqz8 cz8 bz8 ez8 0 npn13G2 Nx=8

.control
set noaskquit

* emitter current per unit Nx
foreach per 20u 25u 32u 40u 50u 63u 80u 100u 125u 160u 200u 250u 320u 400u 500u 630u 800u 1m 1.25m 1.6m 2m 2.5m 3m

  foreach nx 1 2 4 8
    let current = $per*$nx
    alter ien$nx dc = $&current
    alter iez$nx dc = $&current
  end

  op
  foreach side n z
    foreach nx 1 2 4 8
      let vbe = -v(e$side$nx)
      let ic = -i(vc$side$nx)
      let ib = -i(vb$side$nx)
      echo dc $side $nx $&vbe $&ic $&ib
    end
  end

* gm is read at 1 GHz, above the self-heating corner. fT is f/Im(1/h21) at
* 5 GHz, which stays exact near the beta corner at low current.
  ac lin 5 1e9 5e9
  foreach side n z
    foreach nx 1 2 4 8
      let y11 = -i(vb$side$nx)
      let y21 = -i(vc$side$nx)
      let gm = real(y21[0])
      let ft = real(frequency[4])/imag(y11[4]/y21[4])
      echo ac $side $nx $&gm $&ft
    end
  end
  destroy all
end
.endc
.end
