make gds
