cd . && python3 -m benches.model
