"""fantail-front: one readout channel (CSA, CR-(RC)^2 shaper, follower) in IHP SG13G2."""
