"""Hand equations of op-amp analysis, in square-law and table mode."""
