* divider test header: supply value
.param vsupply=2
