echo bisect_4_end
