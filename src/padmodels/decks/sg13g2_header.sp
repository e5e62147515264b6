* sg13g2 model header
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerDIO.lib $dio
.lib $models/cornerRES.lib $res
.option seed=1 $options
.temp $temperature
