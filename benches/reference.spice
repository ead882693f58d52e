* reference tolerance, nominal unless a crossing run sets it
.param iref_scale=1
