# Placers: MIM straps, MOS rows and instances
