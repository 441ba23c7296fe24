* sensor shunt, the specification's 2 pF; the model bench reads its value from the .param line
.param sensor_shunt=2p
