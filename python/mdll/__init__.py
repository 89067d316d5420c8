"""bromdll bench library"""
