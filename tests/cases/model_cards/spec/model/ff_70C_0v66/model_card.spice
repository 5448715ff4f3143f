* fitted at ff_70C_0v66 by the model bench
.model fw_model frost_warden
+ n_top=36
