"""misfold measurements"""
