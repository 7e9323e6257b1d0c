* Bias currents watched during start-up
.save i(vvdd)
.save @n.xk.xbias.xmout_ibt.nsg13_hv_pmos[ids] @n.xk.xbias.xmout_ibp.nsg13_hv_pmos[ids]
.save @n.xk.xbias.xmout_ibd.nsg13_hv_pmos[ids] @n.xk.xbias.xmout_iba.nsg13_hv_pmos[ids]
.save @n.xk.xbias.xmth1.nsg13_hv_nmos[ids]
* The quad is extracted and its devices renamed, so its emitter current is
* watched as the drop across its emitter resistors.
.save v(inp) v(inn)
* The TIA is extracted as well, so its stages are watched at their tail nodes.
.save v(xk.xtia.tail1) v(xk.xtia.tail2)
.save @n.xk.xpost.xmtail1.nsg13_hv_nmos[ids]
