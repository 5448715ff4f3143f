* fitted at tt_27C_0v60 by the model bench
.model fw_model frost_warden
+ n_top=36
