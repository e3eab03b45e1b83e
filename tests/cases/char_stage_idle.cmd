*ng_script
echo bisect_4_end
