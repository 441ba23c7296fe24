* gsel held low: the channel at its first threshold
vgsel gsel_src 0 0
