cd . && python3 -m benches.system
