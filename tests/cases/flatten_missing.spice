* a file that is not there
.include flatten_nowhere.spice
