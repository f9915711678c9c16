cd . && python3 -m benches.trimmed
