# Band-gap reference: derivation, characterisation and sizing
