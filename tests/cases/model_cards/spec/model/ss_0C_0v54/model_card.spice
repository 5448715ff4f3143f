* fitted at ss_0C_0v54 by the model bench
.model fw_model frost_warden
+ n_top=36
