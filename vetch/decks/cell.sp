* vetch-bench testbench: $cell at $corner ($models_section models)
.lib "$models" $models_section
.include "$cell_file"
.temp $temperature
.options method=$method reltol=$reltol
$parameters

* SUPPLIES
$supplies

* DRIVEN INPUTS
$sources

* CELL AND LOADS
xdut $ports $cell
$loads
.end
