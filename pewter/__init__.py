"""Magic layout primitives and cells of the wireless-power front end."""
