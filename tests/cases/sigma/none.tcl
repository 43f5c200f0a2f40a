# Only comments, and no point
