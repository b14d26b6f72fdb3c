* made-up kit that the kit check must refuse
.lib mos_tt
.endl mos_tt
