* No cells
