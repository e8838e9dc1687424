# cistern-ref
