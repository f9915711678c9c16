cd . && python3 -m benches.logic_bench
