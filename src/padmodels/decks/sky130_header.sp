* sky130 model header
.lib $models $models_section
.option seed=1 $options
.temp $temperature
