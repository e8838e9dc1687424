# Guide test cases for the README reader

## No command

```toml
kind = "analog"
```

## Two configurations

```toml
kind = "analog"
```

```toml
kind = "cells"
```

```sh
signoff run signoff/my_cells.toml --only drc,lvs,pex
```

## Two commands

```toml
kind = "analog"
```

```sh
signoff run signoff/my_cells.toml --only drc,lvs
signoff run signoff/my_cells.toml --only pex
```
