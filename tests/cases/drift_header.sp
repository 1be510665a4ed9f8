* drift test header: the corner's temperature and supply, as signoff writes them
.temp 27
.param vdd=1.8
