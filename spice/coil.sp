* Tank coil
.subckt coil lp ln

* Lumped model of the off-core coil
lcoil lp mid 8n $ 3.17 pF differential tunes it to 1 GHz
rcoil mid ln 5 $ Q of 10 at 1 GHz

.ends coil
