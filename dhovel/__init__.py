# Dhovel
