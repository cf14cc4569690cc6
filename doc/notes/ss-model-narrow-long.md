# ss model fails at W 0.42 um, L 20 um

The conversion nfet stack gave a singular matrix at the ss corner with devices
of exactly W = 0.42 um and L = 20 um, the corner of a model bin. The stack uses
W = 0.5 um.
