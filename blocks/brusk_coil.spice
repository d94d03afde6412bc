* brusk_coil: differential inductor, pi model of ideal elements
* kept outside every drawn block; coil_q and coil_dl come from the corner
.subckt brusk_coil p n vss
.param lcoil={2n*(1+coil_dl)}
.param rseries={2*3.14159265*2.4e9*lcoil/coil_q}

* series branch
lser p mid {lcoil}
rser mid n {rseries}

* oxide and substrate at each end
cox_p p sub_p 60f
rsub_p sub_p vss 150
cox_n n sub_n 60f
rsub_n sub_n vss 150
.ends brusk_coil
