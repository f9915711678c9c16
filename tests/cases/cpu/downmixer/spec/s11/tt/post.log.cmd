cd . && python3 -m benches.s11_post
