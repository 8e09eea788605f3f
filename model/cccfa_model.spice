* CC-CFA model conveyor

* Default parameters
* Written by the model bench (benches/model.py) at tt, 3.3 V, 27 C on the extracted core, nominal code 5, in the
* run of `signoff sim signoff/elltune.toml model --corner tt` on the working tree of commit 14f4ed8 with the model
* added. A bench overrides them with its own .param lines included after this file, because the last .param of a
* name wins.
.param model_alpha=1.499325
.param model_kloop=0.96962825
.param model_beta=0.99755901
.param model_gamma=0.99501255
.param model_tau_c=0
.param model_q_c=2.2362825e-14
.param model_tau_p=1.3207309e-09
.param model_q_p=2.2306705e-15
.param model_tau_y=0
.param model_q_y=2.8194741e-15
.param model_tau_x=1.4883867e-10
.param model_q_x=9.5001588e-16
.param model_vx0=0.0033874627
.param model_rz=55813803
.param model_rw=1252.9109
.param model_vw0=0.0063044366
.param model_cx=0
.param model_cz=2.2313081e-14
.param model_cw=9.7489467e-14
.param model_vib=0.79332133
.param model_rib=254374.7
.param model_via=0.77017702
.param model_ria=43991.395
.param model_idd=0.0001028775
* The limits below come from the model bench at tt, nominal code 5, on the working tree of commit 8a98982 with the
* limits added, in the run of make model that Model records names.
.param model_isource=0.00011380938
.param model_ksink=17.056989
.param model_ztop=1.2
.param model_zbottom=0.13797
.param model_wtop=0.45925353
.param model_wbottom=0.81456432

.subckt cccfa_model vdd vss y x z w ib ia
ncfa vdd vss y x z w ib ia cccfa_model_va
.model cccfa_model_va cccfa_va alpha={model_alpha} kloop={model_kloop} beta={model_beta} gamma={model_gamma}
+ tau_c={model_tau_c} q_c={model_q_c} tau_p={model_tau_p} q_p={model_q_p} tau_y={model_tau_y} q_y={model_q_y}
+ tau_x={model_tau_x} q_x={model_q_x}
+ vx0={model_vx0} rz={model_rz} rw={model_rw} vw0={model_vw0}
+ cx={model_cx} cz={model_cz} cw={model_cw} vib={model_vib} rib={model_rib} via={model_via} ria={model_ria}
+ idd={model_idd} isource={model_isource} ksink={model_ksink} ztop={model_ztop} zbottom={model_zbottom}
+ wtop={model_wtop} wbottom={model_wbottom}
.ends cccfa_model
