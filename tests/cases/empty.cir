* nothing to include
